* Model search ramps
.control
set numdgt = 10
* itl2 = 20: a code's step falls back to gmin stepping sooner, in 40 % less time than at 50,
* within 1 pA (tt)
option noopiter itl2=20
* HOLD high: the comparator's latch cleared (no dc point in its hysteresis), the core's
* current unchanged (0.6 pA, tt)
alter vsh dc = 0
alter vhs dc = 0
alter rhold = 1
* zero-input current into VINT, SHORT high, at each listed code, VINT from the held level to
* VTH+ (inner sweep)
dc vhold $v0 $v1 $dv vidx 0 $ilast 1
wrdata ramps.dat i(vsn)
echo "ramps_done = 1"
.endc
