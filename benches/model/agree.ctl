* Model agreement transient
.control
set numdgt = 10
alter rhold = 1e15
alter vsh dc = $vdd
alter iload dc = 100u
alter @vhold[pwl] = [ 0 $vstart 1 $vstart 2 $vstart 3 $vstart ]
tran 1n $tstop 0 $tmax
wrdata agree_wave.dat v(vint) v(rst) v(pulse) v(vref)
.endc
