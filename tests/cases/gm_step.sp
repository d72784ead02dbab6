gm measurement, known answer: the gm_known stand-in on a 5 uA sweep step
* expect gm_us 3.996
* expect gm50_dev_pct -9.91
* expect ioff_na -3
* expect idd_ua 2
* The same stand-in as gm_known.sp: the figures are read at 10 uA and 1 mA, so a 5 uA step
* gives the same answer; a reading by index (the second point as 10 uA, the 101st as 1 mA)
* takes 5 uA and 500 uA and reads -5 %.
.param ioff=-3n g1=4u
.include gm_fixture.inc
.control
dc iload 0 1.1m 5u
.endc
.include ../../benches/meas/gm.ctl
.end
