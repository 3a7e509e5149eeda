# Preamp bias noise in auto-zero

The noise bench read vn_uv = 767 uV at tt and 881 uV at ff, both at 105 C, against the specification's 400 uV. The az term dominates (748 uV at tt), while the azh and compare terms stay near 100 to 170 uV.

The gate nodes carry about 130 nV/rtHz up to 5 MHz while az is closed. A test run with vbp decoupled to vdd dropped this to 44 nV/rtHz, so the noise comes from the bias line. The ten tail units copy the bias core's noise with a gain of ten, and with gramp tied to the mirror the loop is not symmetric, so tail noise reaches both gates. A 2 pF decoupling capacitor removes only the part above 1 MHz.

No fix is in place yet. You can filter vbp inside the preamp with a res_high_po and MIM RC whose pole is below 100 kHz, shorted by a pd-controlled switch during bias settling so that wake-up is kept. Another option is a tail cascode that lowers the tail's transconductance.

The first bench also integrated each gate's noise on its own and added the two in quadrature, which counts the bias and tail noise that reaches both gates alike twice instead of cancelling it. The bench now integrates the noise of the gate difference. That gives az_uv = 398 uV and vn_uv = 432 uV at tt, 105 C, still over the 400 uV limit, so the row stays open.

The headroom fix at ss (fourteen tail units and a wider mirror, see preamp-headroom-ss.md) raised vn_uv to 459 uV at tt and 512 uV at ff, both at 105 C, with az_uv of 418 and 451 uV. The tail now copies the bias line with a gain of fourteen.
