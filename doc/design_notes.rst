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
margin at the eight corners that bind and at the temperature and supply ends.

Supply
------

Q4's signal current returns through the pad, so any resistor of stage 1 or of the bias on VCC closes
a loop through the bond wire. R1, Rc2, Rinj, Rr1 and Rr4 therefore hang on the filtered rail vq (Rq
and Cq), and only R7 and Q4 take their current from VCC. The case of the review, 1 nH in series with
VCC and 50 pF across the block, is a test of the project, together with a variant in which vq is
tied to the pad and which fails.

The package form of the sp bench adds a down-bonded ground of 0.1 nH, through which the output
current develops a voltage in series with the input. S11 then rises with frequency past -10 dB near
4 GHz for this gain, so the package rows are stretch rows until the assembly is fixed.
