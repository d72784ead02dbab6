# Tomeli: runs at the crossings of the specification's ranges

Each block's shortest bench, run once outside CI at the crossings that the ranges allow: slow and
cold (ss, 0 C, 1.08 V: the slow corner), fast and hot at low supply (ff, 70 C, 1.08 V), fast and
cold at high supply (ff, 0 C, 1.32 V), and passives against transistors (ss with res and cap bcs,
ff with res and cap wcs). Every figure is from the schematic unless a row says otherwise, and
names the command that made it.
