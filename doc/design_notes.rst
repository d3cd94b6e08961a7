lna design notes
================

The amplifier is the two-stage feedback amplifier of *SiGe HBT low-noise amplifiers for
ultra-wideband systems* (section "LNA for 0.5 to 11 GHz"). Stage 1 is the common-emitter pair Q1 and
Q1b with the follower Q2 and the shunt feedback R3, and stage 2 is the common-emitter Q4 with the
diode Q3 and R5 in its shunt path. The bias sets the emitter currents of Q1 and Q4 and the current of
Q3 directly, with sg13_lv_nmos mirror outputs under the bypass capacitors C2 and C3 and at f4.

Bias
----

Two mirrors are drawn from repeated units, so that each ratio holds at equal current density and
the ratios do not move with temperature.

.. list-table::
   :header-rows: 1

   * - gate net
     - reference
     - outputs
     - unit (w, l, fingers)
     - Vgs - Vth at tt
   * - g1
     - Mr1, fed by Rr1 from vq
     - Ms1 (I1 at e1b)
     - 20 um, 1 um, 1
     - 0.17 V
   * - g4
     - Mr4, fed by Rr4 from vq
     - Ms4 (I4 at e4b), Mf4 (the source of Q3's current at f4)
     - 40 um, 0.5 um, 1
     - 0.10 V

The unit counts are in ``design/lna/sizes.toml``, and Vgs - Vth is the hand model's on the sizes of
commit a0a4a96. Each unit has one finger, because the extraction writes every finger as a device of
its own, and a p1db transient on 480 PSP fingers ran 16 times longer than on 65 units. Cg1 and Cg4 filter the gate lines, so the noise of
the references and their feed resistors is shunted within the band. The NMOS sinks were chosen over
npn13G2 mirrors for three reasons. An HBT mirror needs 0.2 V of degeneration in each unit and a
helper for its base current, which lifts the reference collector to about 2.13 V at all_slow and
-40 C and leaves about 0.37 V across the feed, so a resistor-fed reference would follow VCC - 2 Vbe.
The kit draws one 10 % area sample for each npn13G2 instance, which a short mirror cannot average.
No HBT sink fits under Q4 at all (finding P1 of the design review). A feed resistor from vq drops
about 2 V to an NMOS diode, so the reference current follows the supply and Vgs far less.

Ms1 keeps 0.46 V to 0.73 V between its Vds and Vdsat at every crossing of the crossings report. The relation I3 R3 >= Ic1 R1 + Ie1 R2a +
0.19 V of the plan holds for an HBT sink under Q1 and does not bind here. The R3 drop is bounded
above by Vce of Q1 and below by the saturation margin of Ms1.

Headroom
--------

The relations below set the sizes, with Vbe taken from the kit at the real current density.

.. list-table::
   :header-rows: 1

   * - quantity
     - relation
     - bound
   * - Vce of Q1
     - Vbe1 + Vbe2 - I3 R3
     - below 1.5 V
   * - Vce of Q4
     - Vbe4 + Vd3 + I5 R5, with I5 from f4 into e2
     - below 1.5 V
   * - drain of Ms4
     - vq - Ic1 R1 - Vbe2 - Vbe4 - Ie4 R6a
     - at least Vdsat + 50 mV
   * - current of Q3
     - (Isink R5 - (R7 Ic4 - Ic1 R1 - (VCC - vq) + Vd3 - Vbe2)) / (R5 + R7)
     - at least 0.2 mA

Isink of Mf4 and Ic4 of Ms4 come from one reference, so Isink R5 and R7 Ic4 move together over
supply, temperature and the resistor corners, and Q3's current is the small difference of two
terms that track. The op bench prints every one of these figures, and the sizing keeps each with a
margin at the eight corners that bind and at the temperature and supply ends, among them -40 C with
2.375 V, where Q4's Vbe is highest, and 125 C with 2.625 V, where Q3's current is least. The sinks
Ms4, Mr4 and Mf4 are drawn in units of 60 um by 0.75 um, at the density of the earlier 40 um by
0.5 um, so that Q4's current follows the drain voltage of Ms4 less.

Q4's emitter current reaches Ms4 on a TopMetal1 strap from the landing of R6a along the e4b track,
and the mirror's ground leaves the array on TopMetal1 at both ends for the ground rail. On the Metal2
and Metal3 paths alone the extracted sink margin at hbt_wcs, -40 C and 2.375 V was 0.038 V (layout
of commit 76d585a). With the strap it is 0.055 V, against 0.071 V on the schematic (layout of commit
cadeb47). Each figure comes from
``signoff sim signoff/lna.toml op --corner hbt_wcs --at temp=-40 --at vdd=2.375``, with
``--schematic`` for the last. Most of the difference that remains is in the extracted emitter
voltage of Q4, ahead of the sink.

Supply
------

Q4's signal current returns through the pad, so any resistor of stage 1 or of the bias on VCC closes
a loop through the bond wire. R1, Rc2, Rinj, Rr1 and Rr4 therefore hang on the filtered rail vq (Rq
and Cq), and only R7 and Q4 take their current from VCC. The case of the review, 1 nH in series with
VCC and 50 pF across the block, is a test of the project, together with a variant in which vq is
tied to the pad and which fails.

The package form of the sp bench adds a down-bonded ground of 0.1 nH, through which the output
current develops a voltage in series with the input. S11 then rises with frequency past -10 dB near
4 GHz for this gain, so the band rows of the package are stretch rows until the assembly is fixed.

Stability
---------

The shared ground bond sets the reverse transmission of the block in the package, and with the
gain that the band needs, Edwards-Sinsky mu falls below 1 between 10 GHz and 20 GHz. The
specification's row stability_assembly is therefore not met. The bond's voltage reaches the
amplifier through Q1's emitter bypass C2, which holds Q1's emitter to the paddle while the source
holds its base to the board; with C2 alone returned to an ideal ground, mu in the package is 1.47 at
all_fast. The remedies drawn so far (series resistors in the bases of Q2 and Q4, capacitors across
R1, R3 or R5, an RC to ground at either port, and separate returns for the stage 2 sinks) are all
first-order roll-offs. Each takes about 1 dB of S21 at 5 GHz for each 0.6 of mu, more than the
S21 floor and input P1dB leave, so none is drawn in the block. A search of six added elements with
the resistors and bias currents free reached mu 1.0 only at 15.5 dB of S21 at all_slow on the
schematic and with input P1dB 4 dB short. The report on stability in the package model gives the
figures and the four attempts. The kick testbench (4 fC into RFIN, 0.2 nH of ground, 1 nH on VCC)
shows the ringing dying away at every corner, and the same kick with 0.4 nH of ground still grows
into a steady oscillation.

Temperature
-----------

Q1's current is set by a reference that follows Vgs and rppd, and it is nearly flat over
temperature, so the bandgap will not move the hot rows much. At 125 C the loss is in the
transistors. At all_slow, S21 falls by 1.24 dB from 27 C to 125 C (16.06 dB to 14.82 dB), S11 rises
from -11.53 dB to -9.58 dB and NF against a 290 K source from 3.54 dB to 4.81 dB. Raising Q4's current
at 125 C alone gives 0.30 dB of S21 for 10 % and 0.67 dB for 25 %, with S22 0.3 dB worse and NF
unchanged within 0.06 dB. Raising Q1's current by 11 % gives 0.23 dB of S21, 0.43 dB of S11 and
0.14 dB of NF. A share of Q4's current that rises by about 25 % from 27 C to 125 C would hold S21 at
15 dB at all_slow, while S11 and NF hot need more of Q1's current, which costs supply current. These
figures are ngspice runs of the sp bench on the schematic of the sizes of 4007087, with Rr4 or Rr1
shortened to raise the current.

