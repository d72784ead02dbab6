# Fault builds drawn at once: the kit's PCell library collided in /tmp

Seen: CI's run of commit 99c29e6 failed the fault triode_gate_on_drain: its build (`make layout` on
a patched copy) stopped in `import sg13g2_pycell_lib` with "No such file or directory:
'/tmp/SVaricap_code_pre.py'". Two faults' builds and core.toml's own were drawing at once.

Cause: the core now draws XRG from the kit's rppd PCell, so every `make layout` imports IHP's PCell
library. On import it preprocesses some of its modules into fixed names in the temporary folder
(tempfile.gettempdir()), runs them and deletes them; a second import at the same moment loses its
file to the first one's delete.

Fix: layout/kit.py's pcells() imports the library with tempfile's folder set to a private
temporary folder, and restores it afterwards. Six layouts drawn at once then all built, with the
same GDS; CI's run of commit adbf4b5 passed all three faults.
