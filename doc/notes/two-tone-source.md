# A SIN source ignores its DC value in a transient

The first two-tone scan that `make size` ran gave near +26 dBm at every
shift. In a transient ngspice takes a SIN source's own offset, not its DC
value, so the gates sat at 0 V and only the tones reached them. The tone
sources now carry the gate bias as their offset, and the DC value only sets
the operating point.
