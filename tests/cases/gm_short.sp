gm measurement, missing input: the sweep stops short of 1 mA
* expect fail
.param ioff=-3n g1=4u
.include gm_fixture.inc
.control
dc iload 0 0.5m 10u
.endc
.include ../../benches/meas/gm.ctl
.end
