# bias_copies, attempt 3: larger units, and two variants of the inner branch

Scratch runs of bias_mm over the same 30 seeds as sign-off (plain ngspice with the kit's
mos_*_mismatch models and the sign-off's options; schematic), each on a generated variant of the
attempt-2 tree. Figures: worst of mean +- 3 sigma over IGM and ICMP, in %.

| variant | gate area | tt | slow | fast |
|---|---|---|---|---|
| NMOS 2u x 120u, PMOS 4u x 40u | 1,440 um2 | -2.01 | -1.67 | -3.02 |
| NMOS 2u x 120u, PMOS 2u x 60u | 1,440 um2 | -2.39 | | |
| NMOS 1u x 160u, PMOS 2u x 40u | 880 um2 | -2.78 | | |
| inner branch and PMOS reference two units each (+50 nA), PMOS 2u x 40u | 1,200 um2 | -2.33 | | -2.51 |
| the same with PMOS 2u x 20u | 1,040 um2 | -2.37 | | -2.25 |

Why none meets it: the random part falls with area and with lower gm/ID, but both raise VGS and
the gate current of the long channels (the NMOS line loses it from IBIAS, the PMOS line from the
inner copy), which pulls every copy low by 0.7 to 1.8% at fast. Meeting 2% for the two-mirror
copies asks for sigma 0.35% a unit at under 0.3% of gate current: units of about 300 um2 in strong
inversion (16 or more series devices each, about 2,500 um2 for the tree) with the gate line
driven by a separate follower. Attempt 2 stays in the netlist; IGM and ICMP stay pending with its
figures (worst -2.87%, ICMP at fast).
