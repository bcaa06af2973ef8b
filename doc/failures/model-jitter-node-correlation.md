# Ring-cell jitter counted node by node

The model bench read the ring cells' noise as the noise current into r0p with every ring node held at a bias point of the cycle, weighted it by the r0p sensitivity and multiplied by eight, as if the eight nodes were independent sources. That is right for a device that drives one node (the diode and bias loads, the bank, the next stage's gates), but not for the tail and the input pair, which drive both nodes of their stage at once.

A tail's noise current pulls both outputs down, shared by the pair, and the two nodes have sensitivities of nearly opposite sign, so in the ring the two shares cancel where the pair is balanced. Counted node by node they add in power. An input device's noise circulates through the floating tail, so it leaves one output and enters the other. Those two shares have opposite signs, so with opposite sensitivities they add in amplitude, which the node-by-node count halves in power. Which error wins cannot be told without the correlation, so the method was changed.

## Method now used

At each of the eight bias points the noise deck now also reads one output, the sum over the eight nodes of each node's sensitivity times the current in its hold source (a chain of current-controlled sources). A node's sensitivity is the measured r0p sensitivity shifted by the node's lag behind r0p, taken from the unkicked ISF run (r1p lags by 0.124 cycle, r0n by 0.500). The white density of that sum, averaged over the bias points, is the phase diffusion, so every device enters once with its correlation. The flicker part is still taken node by node from the r0p current. It is about 0.4 ps of the ring cells' figure at slow, so even the bound with both nodes of a stage fully correlated moves the total by less than 0.1 ps.

tests/test_jitter.py checks the sum on a small ngspice deck with known answers: one current copied into both nodes cancels with opposite weights and gives four times the power with equal ones, and independent currents add in power.

## Old and new figures

Both were taken at slow from the same sign-off run of the present cells (band 13, ISF, bias points and slopes of that run, noise deck rerun with the weighted sum). The values are closed-loop rms jitter from 1 to 125 MHz, white part only, in ps (model estimate).

| devices | node by node | weighted sum |
|---|---|---|
| input pair | 2.80 | 3.84 |
| bias loads | 3.26 | 3.26 |
| diode loads | 1.93 | 1.93 |
| tail | 2.58 | 1.27 |
| bank, fixed loads, other gates | 0.05 | 0.03 |
| ring cells with flicker | 5.37 | 5.54 |
| total estimate | 11.06 | 11.15 |

The loads are unchanged, as expected for one-node devices. The tail drops by 6 dB and the pair rises by 2.7 dB, so the old count was 3 % low for the ring cells.

## Cross-checks

The usual formula for a differential ring (Hajimiri, Limotyrakis and Lee, "Jitter and phase noise in ring oscillators", IEEE JSSC 34(6), 1999) gives L = (8/3η) N (kT/P) (Vdd/Vchar + Vdd/(R I)) (f0/Δf)². With N = 4, P = 0.24 mW (four tails of 90 uA at 0.665 V), a swing R I of 0.28 V, η = 0.75, T = 398 K and Vchar of 0.1 to 0.25 V, it gives -73.3 to -75.8 dBc/Hz at 1 MHz from 4 GHz. The weighted estimate of the ring cells, free-running, is -75.1 dBc/Hz.

The held-node run also carries the bias devices' noise into the ring nodes. Weighted and summed the same way it gives 10.5 ps for the ring bias, against 9.6 ps from the measured slopes to vbn and vbp, so the two routes agree within 10 %.
