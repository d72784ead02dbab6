# integ: a 20 um wide PMOS gave less current than a 16 um one

Seen: while sizing the boost source as one device, w=20u l=0.5u gave 2.6 uA where w=16u had
given 3.7 uA.

Cause: the kit's MOS models are valid for W from 0.15 to 10 um; beyond that the model does not
scale as a wider device.

Fix: wide devices are written as parallel copies of W <= 10 um (m=, or separate instances where
they must differ), e.g. the boost source 7 x 2u/0.5u.
