* wire load and mismatch hooks shared by every block
* every local net carries cwire, scaled by cfactor like every other capacitor
* cwire is not set here but in the header, from circuits/wires_single.inc or wires_double.inc
* mismatch=1 turns on per-device threshold offsets, sigma 27 mV / sqrt(nfin * nf * m)
.param mismatch=0
.func dvt(fins) {mismatch*agauss(0, 0.027/sqrt(fins), 1)}
