* Model IGM load without the core
* a kit NMOS diode as the Gm's reference on IGM (levels deck: no core, no current into VINT)
xgd   igm igm 0 0 sg13_lv_nmos w=1u l=8u
