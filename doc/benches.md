# Tomeli: the benches

What each bench of signoff/tomeli.toml and signoff/core.toml does and prints. The decks are in
benches/ (measurement code in benches/meas/, with known-answer tests in tests/cases/). Every
whole-circuit bench (conv, comp, startup, hold) first runs the calibration's search on a trim
fixture (benches/trim.inc, benches/meas/trim.ctl): the rule of doc/tomeli_cal.md on a twin core
with SHORT high, each trial decided on that code's own current along the ramp (a dc sweep of the
core's output from the held level, the static VRST, to VTH+, taken as VREF for the fixture holds
no comparator: the trial is kept when t = integral of C dV / I(V) is within the 2.01 ms window,
and a code whose current crosses zero under VTH+ never fires); it prints code, ires_na (the
residual it leaves at mid-ramp), thr_na (the window's threshold for a straight ramp,
C*dV/(66/32768 s), for comparison) and cal_err, sets the code on the deck's own inverters,
removes the fixture and reloads the deck before its transient. The
measurement files in benches/meas/ say in their first lines what they expect and print.

## agree

The model's pulse rate at 100 uA against the transistors (row model_agreement).

    Command bench (python3 model/agree.py), once a corner: the model bench's decks
    (doc/model.md), then one transient of the whole front end from the same fixture (bias,
    integrator, comparator schematic; the core extracted; kit inverters on the code) at 100 uA
    through the 50 ohm shunt and the code the model's search left: VINT released near VTH- at
    0.3 us, four pulses (benches/model/agree.ctl; the period from benches/model/period.ctl,
    tests in tests/cases/agree_*.sp).
    Prints: f100u_model_hz, f100u_tran_hz (from the mean period of pulses 2 to 4), code,
            f100u_dev_pct  the model's frequency less the transient's, in % of the transient's
            op_relaxed     decks of the run (the model's and its own) run again at reltol 1e-3
                           after ngspice's transient fallback
    Writes agree_wave.dat (VINT, RST, PULSE, VREF) in its run folder for the datasheet.

## bias_mm

Bias mirror copies in their loads, for mismatch samples.

## comp

Comparator delay on the real 1 mA ramp, and its static thresholds.

    Instance 1: tomeli_afe at 1 mA through the 50 ohm shunt (the ramp is the corner's own Gm
    and C, R7), HOLD low from 1.5 us to 14 us (two pulses), PULSE into a kit inverter and 50 fF.
    Instance 2: a second tomeli_bias, tomeli_integ (RST low: it only makes VREF) and tomeli_comp,
    whose VIN is its own VREF plus a ramp through 10 kohm: -90 mV, up to +50 mV, down to -80 mV
    at 5 mV/us, so it starts below VTH- and brackets both thresholds at every corner (F2).
    Prints: vth_hi, vth_lo  instance 2's ramp (the source's side of the 10 kohm, which the
                            hysteresis switch's kick does not reach) when its RST rises / falls
                            through VDD/2
            hyst_mv         vth_hi - vth_lo; the run stops unless it lies in 15 to 60 mV
            delay_ns        instance 1's second ramp: VINT crossing its own threshold (its
                            VREF plus vth_hi less instance 2's VREF) to RST rising through
                            VDD/2; the run stops unless it is positive

## comp_mm

Comparator thresholds against VREF and the static VRST, for mismatch samples.

    As instance 2 of comp: the ramp (-120 mV to +80 mV to -100 mV about VREF at 5 mV/us) is read
    on the source's side of its 10 kohm.

## conv

The whole front end converts a load current into pulses (transistors).

    tomeli_afe with the external 50 ohm shunt from VDD and a load of {iload} (1 us edge at 1 us),
    IBIAS = 100 nA from a source behind 1 Gohm, the calibrated DAC code and SHORT/HOLD from kit
    inverters fed by VDD-level PWL sources (2 ns edges), PULSE into a kit inverter and 50 fF.
    HOLD is released at 20 us, after the bias tree settles. SHORT stays low (metering).
    DAC code: the one the calibration ends on at this corner, found first on the trim fixture
    (benches/trim.inc, search benches/meas/trim.ctl), which is then removed before the transient.
    From 50 uA up it measures 10 pulses, to 22 us plus 12 periods of 4 nC, largest step a 150th
    of the period (20 ns at 1 mA, 200 ns at 100 uA). Under 50 uA (row conv_10u) it measures 5
    pulses, to 22 us plus 6 of the longest periods that the search's threshold (C dV over the
    window) and residual allow with Gm 25 % low (about 1.1 ms at 10 uA, tt), largest step 100 ns:
    a 2 us step stopped ngspice with 'timestep too small' at the first reset, and 200 ns at a
    later reset at slow.
    Prints: code, ires_na, thr_na, cal_err (the search, benches/meas/trim.ctl)
            q_nc       load current x mean pulse period: pulses 2 to 10 (8 periods after the
                       first), or 1 to 5 under 50 uA (4 periods, each ramp from the held level)
            f_hz       1 / mean period
            isupply_ua average current from VDD (macro pins, not the load) plus the bias input,
                       over the same whole periods, from the transient
            reset_ns   RST width at VDD/2 of the fifth pulse (the third under 50 uA)
            vopen_mv   VINT when RST falls through VDD/2 (switch opening), same pulse, less the
                       static VRST: the level of a twin tomeli_integ (own tomeli_bias, RST held
                       low) at the same corner, since at 1 mA the front end's own idle level never
                       settles between resets (it dips after each one; doc/notes/conv-static-vrst.md)
            vrst_v     the static VRST itself (the twin level, same window)

## core_mm

Core offset, DAC step and reach at mid-ramp.

    Core with SHORT high, OUT held at 0.52 V, code through kit inverters.

## dac_mm

Trim DAC steps, bit weights and carry DNL from twelve operating points.

    tomeli_dac alone. OUT held by a source at 0.52 V, mid-ramp at tt (the mean of the static
    VRST 0.37 V and VREF 0.67 V). IREF from a kit NMOS diode W=1u L=8u (as the Gm's reference
    XMR) fed 50 nA by a source behind 1 Gohm. The code comes through kit inverters (sg13g2_inv_1)
    from the sources vw1..vw32 (the complements of the bits), which the measurement alters
    between operating points (benches/meas/dac_mm.ctl).

## dac_startup (block bench)

Trim DAC power-up from a supply ramp, against its DC operating point (doc/notes/dac-startup.md).
Not a row of signoff/tomeli.toml: `benches/block/run.sh dac_startup [CORNER VDD TEMP]`.

    tomeli_dac alone, OUT held at 0.5 V, IREF from a kit NMOS diode W=1u L=8u fed an ideal
    50 nA (as the Gm's reference). The code comes through six kit inverters (sg13g2_inv_1) on
    the same VDD, their inputs from E sources on VDD (so they follow the ramp).
    Codes 1, 32 and 63: the default operating point, then VDD and IGM ramp together from 0 in
    1000 us and in 10 us, each followed by 2 ms at full supply; the transients start with uic
    (every node at 0). Then, at full supply from t = 0, a 2 ms transient from the operating point
    that source stepping finds (noopiter, gminsteps=0).
    Prints: i_op_code0_na, band_na (1 % of it), i_op_code<c>_na
            i_code<c>_ramp<r>us_na   mean over the run's last 0.2 ms; di_...: less i_op
            tset_code<c>_ramp<r>us_us  last entry into the band about i_op, from the ramp's end
                                   (the run fails if the current never enters it)
            idd_code<c>_ramp<r>us_ua   VDD current of the DAC and the six inverters, same window
            di_code<c>_srcstep_start_na, di_code<c>_srcstep_end_na  at t = 0 and over the
                                   last 0.2 ms, less i_op
    The control block only does arithmetic on ngspice's own meas results (avg, find, when).

## flow

tomeli_cal through the kit's stock OpenROAD flow (rows flow_*); doc/flow.md.

    Command bench (flow/run.sh), no corner: copies rtl/tomeli_cal.sv and flow/ to its run folder,
    runs ORFS (make -f $FLOW_HOME/Makefile, ihp-sg13g2, CORNERS = slow fast) to the final
    layout, then times the routed design in OpenSTA one corner a session (slow 1.08 V 125 C with
    RC +10 %, fast 1.32 V -40 C with RC -10 %), with a 5 % derate.
    Prints: route_violations, setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns,
            hold_slack_fast_ns (flow/figures.py; it fails on a missing or garbled report)

## gm

The transconductor core in metering mode, DC transfer at OUT = 0.5 V.

    The core (input switches, Gm, DAC at mid code 32) with SHORT low, its output held at 0.5 V
    by a source (the integrator's mid swing), IGM = 50 nA from a bench source behind 1 Gohm.
    INP is VDD; INN is the load end of the 50 ohm shunt, whose load current is swept 0 to
    1.1 mA in 10 uA steps (0 to 55 mV below INP).
    Logic inputs come through kit inverters, as from the calibration logic's cells.
    Prints: gm_us        small-signal Gm at zero input (first step, 0.5 mV)
            gm50_dev_pct large-signal Gm at 50 mV, (I(50 mV) - I(0))/50 mV, against gm_us, in %
            ioff_na      current into OUT at zero input (Gm offset plus the DAC at code 32)
            idd_ua       supply current of the core (DC, balanced)

## hold

PULSE stays quiet while HOLD holds the integrator (calibration's HOLD edges never count).

    tomeli_afe at a 1 mA load (a ramp of 0.1 V/us), the calibration's code at this corner
    (benches/meas/trim.ctl), SHORT low. HOLD is high from power-up to 20 us, then toggles 1 us
    low / 1 us high five times (each low spell ramps VINT by about 0.1 V, a third of the swing, so
    no pulse is due), and is released for good at 30 us; the first real pulse is due about 3 us
    later. Kit inverters drive HOLD and the code; PULSE goes
    into a kit inverter and 50 fF.
    Prints: hold_pulses  PULSE rising edges from 0 to 30.5 us (HOLD toggling): must be 0
            run_pulses   PULSE rising edges from 30.5 to 40 us (after the release): at least 1,
                         so that a dead comparator cannot pass as a quiet one

## logic

tomeli_cal's self-checking bench and reset test in Icarus (rows logic_bench, logic_reset);
doc/tomeli_cal.md.

    Command bench (benches/logic/run.sh), no corner: tb_logic runs the RTL around a behavioural
    front end (benches/logic/afe_model.sv: residual from the offset and a DAC with settable
    bit weights, integrator from VRST, PULSE of 40 ns and up, low while HOLD is high) through
    offsets of both signs to +-8 mV and past, pulses up to 110 kHz at every phase of CLK, HOLD
    toggling with no pulse due, resets in mid-search; it computes each expected code itself and
    checks every output every cycle. tb_reset samples every output at every CLK edge after
    RST_N was asserted once.
    Prints: failures (failed checks), unknown_outputs (X or Z output samples)

## model

The error model (rows residual, rel_error, rel_error_10u, residual_nominal, rel_error_offset);
doc/model.md.

    Command bench (python3 model/bench.py), at every corner and mismatch sample: five decks on
    one fixture (levels and thresholds at T and T +- 10 C, no core; codes 0, 32 and 63; the
    search's ramps, each needed code's current from the held level to VTH+; at the calibrated
    code the Gm curves, output conductance and noise at T and T +- 10 C; a 1 mA transient of the
    extracted core with kit inverters on the code), then the search on the measured ramps at the
    sample's offset and half an LSB either side, the two-point fit at 50 uA and 1 mA with and
    without the dead-time correction, and the error at T +- 10 C.
    Prints: code, cal_err, residual_na, residual_halflsb_na (the worst of the three searches
            against the 0.5 to 4 nA band), halflsb_shift, halflsb_code, halflsb_vos_mv,
            err_pct, err10_pct (dead-time corrected fit), err_raw_pct, err10_raw_pct
            (uncorrected), t_dead_ns, err_<load>u_pct, q_<load>u_nc, reach_mv, drift_na,
            noise_pct (estimate from .noise), the parameters it used (gm_us, cint_pf,
            swing_mv, gout_ns, delay_ns, reset_ns, vopen_mv, leak_pa, ...), search_decks,
            search_codes, period_1m_dev_pct (the model against the extracted core's transient)
            and op_relaxed (decks run again with reltol 1e-3 after ngspice's transient fallback)
    With SIGNOFF_VOS (volts; row rel_error_offset, +-4.5 mV, nominal sample): every deck includes
    a copy of the cells in which a source holds the gates of the Gm's GP-side input and triode
    pairs (the eight devices XMP1-4 and XKP1-4) vos above GP, an input offset that calibration
    and metering see alike; the run fails unless it finds exactly eight, and prints vos_mv too.

## startup

First pulse after power-up in the logic's reset state (R3).

    VDD and IBIAS ramp from 0 in 10 us with SHORT and HOLD high (kit inverters fed from the
    ramping supply, as the calibration logic's reset state); both fall at 1 ms (2 ns edges), as
    the logic does at the end of calibration. 100 uA load through the 50 ohm shunt from the start.
    DAC code: the calibration's at this corner (benches/meas/trim.ctl, which prints code, ires_na,
    thr_na and cal_err). PULSE into a kit inverter and 50 fF.
    Prints: first_pulse_us  first PULSE rising through VDD/2 after HOLD falls through VDD/2
