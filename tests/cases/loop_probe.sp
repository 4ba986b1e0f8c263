two-pole loop of known margin, probed as the loop bench probes stage 1

* inverting amplifier, -1000 at dc, poles at 10 kHz and 8 MHz
g1 0 x f 0 1m
rx x 0 100k
cx x 0 159.155p
g2 y 0 x 0 1m
ry y 0 10k
cy y 0 1.98944p
e1 o 0 y 0 1
* 1 kOhm output into a 2 kOhm divider and 1 pF, so the driver's output impedance matters
ro o a1 1k
ca a1 0 1p
r1 b1 f 1k
r2 f 0 1k
