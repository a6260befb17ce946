.. model_blocks_2.rst : second recorded attempt at a model from block runs

Model from block runs, attempt 2: describing functions
=======================================================

Change: the loop solved by harmonic balance on the equations of the
architecture's section 1, with the final adder's measured gain and lag. Two
forms were tried.

a. Describing functions from DC block runs of the extracted aq_ddta: ON and
   OP currents against W (normalized by the tail, at 28 and 155 units), the
   n2 clamp against OP with W at VCM, an ideal adder, C1' 5.17 pF, C2' 4.17 pF
   and R 7.19 kOhm from the ports.
b. Describing functions from large-signal transient block runs at the
   operating point (Y1 driven at 0.33 V and 11.8 MHz, ON and OP held at VCM):
   adder 0.961 at -22.9 deg, ON 533 uS, OP 560 uS at 155 units.

Run: by hand at tt on the extraction of commit b3f8d46, scratch scripts not
kept. References as in attempt 1.

Result: (a) 5.57 MHz at code 0 (+6.5%) and 15.63 MHz at code 127 (+32%);
(b) 5.92 MHz (+13%) and 15.37 MHz (+30%). The limit is 2%.

Cause of the miss: the phasors of the closed-loop run at code 127 (W 0.307 V,
n1/W 1.279 at 88.4 deg, n2/W 1.117 at -38.4 deg) imply, with the same ports,
an OP transconductance of 364 uS and an adder lag of 32.7 deg inside the loop,
against 560 uS and 16 to 23 deg in any block run that holds OP or n1. The
OP stage, the 128 um clamp devices at n2 (whose capacitance changes as they
turn on) and the adder's output stage interact at the full swing of n2, which
no block run with a held port reproduces.
