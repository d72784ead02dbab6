# Tomeli: block design record

One section a block: its ports, bias currents, budgets and results, in tables. Each figure names
the run that made it and says whether it comes from the schematic, the extracted layout or the
model. The netlists under spice/ keep only their titles and the reasons for their sizes beside the
devices; what used to stand in their headers is here.

## tomeli_bias

## tomeli_inswitch

## tomeli_gm

## tomeli_dac

## tomeli_core

## tomeli_integ

## tomeli_comp

## tomeli_afe
