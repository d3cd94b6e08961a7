Design review findings
======================

The plan of the amplifier and its bias was reviewed before design work started, and a second
reading of the plan and the specification added two cases (S1 and S2). The first signed-off
amplifier was then reviewed as a circuit (C1 to C6), and the plan revised for it was read once more
(P1 to P5), and the signed-off amplifier was reviewed again with the package model (A1 to
A5). Each finding is listed with the case that fails, its severity, the fix, and the test or
sign-off row that covers it. A row of ``signoff/pending`` is named where the part it needs is not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A current-source output on c1 or at RFIN adds its channel noise, so NF passes 4 dB at tt and
       hbt_wcs.
     - serious
     - No current source on c1 or any high-impedance signal node. I1 and I4 are rppd-degenerated
       npn13G2 mirrors in the emitters under C2 and C3, and Iinj comes from the filtered rail vq
       through the rppd Rinj, which is a named term of the noise budget.
     - ``reports/noise_budget.md`` (hand model and ``.noise`` at tt and hbt_wcs), the spec rows
       nf and nf_mismatch
   * - R2
     - An S21 above about 20 dB puts input P1dB below -20 dBm, worst at hbt_bcs and all_fast.
     - serious
     - Gain window of 17 dB to 19 dB at tt in the target file, output P1dB from the bias current
       of Q4 and of the stages before it in the hand model, and one p1db bench run inside the
       sizing to calibrate that estimate.
     - spec row ip1db at hbt_bcs and all_fast; ``tests/test_hand.py::test_p1db_against_ngspice``
       (hand output P1dB against the p1db bench at tt, within 1.5 dB) and
       ``test_p1db_fault_is_caught`` (Q4's current taken at half in the estimate by a patch)
   * - R3
     - Every current follows 1/Rsh of rppd, so the supply current passes 16 mA at res_bcs.
     - serious
     - Budget of 13.9 mA at tt with the bias included, a row of the sizing.
     - spec row idd at res_bcs and all_fast
   * - R4
     - A 1:N bandgap of one Nx=1 and one Nx=8 device misses the Vref spread about five times.
     - serious
     - Unit instances, at least 12 against 96, and an input pair of at least 80 um2, in the bandgap
       issue.
     - ``lna:spec:vref_mismatch`` is pending until bgr exists
   * - R5
     - Vbe taken too low, so Vce of the feedback pairs passes 1.5 V at hbt_wcs and over mismatch.
     - serious
     - Vbe from the kit's VBIC card at the real density in the hand model, offsets of at least
       0.42 V through R3 and R5, and 1.40 V as the sizing's limit at tt.
     - spec rows vce at hbt_wcs and vce_mismatch
   * - R6
     - Eq. (4) alone gives F - 1 of about half the simulated value, and a doubled small term passes
       the 1.25 test.
     - serious
     - Nodal noise model with every VBIC resistance, resistor and bias source. Eq. (4) is kept for
       the input pair with the (1 + Rs/R3)^2 referral and printed beside it.
     - ``tests/test_hand.py::test_noise_against_ngspice`` at tt and 2 GHz,
       ``test_noise_at_the_second_corner`` at hbt_wcs and 5 GHz (every device of at least 5 % of
       F - 1 and the total, within 1.25), and ``test_noise_fault_is_caught`` with
       ``test_noise_fault_is_caught_at_the_second_corner`` (the input pair's noise doubled by a
       patch); ``test_reflection_against_ngspice`` holds S11 and S22 by eqs. (1) and (2) from the
       hand Zin and Zout against ``.sp`` at tt 2 GHz and all_fast 0.5 GHz, and
       ``test_reflection_fault_is_caught`` fails it with the reflection's denominator cut to Z
   * - R7
     - Sign-off extraction gives npn13G2 wires no resistance, so Q1's base and the emitter returns
       are too good after extraction.
     - serious
     - ``parasitics = "rc"`` in the sign-off configuration. The project's own resistance estimate
       is not written yet.
     - ``atrel:extraction:npn_wire_resistance`` (a 'tool:' row) is pending
   * - R8
     - The compute budget was set for eight cores, and a bisecting p1db bench would take most of it.
     - serious
     - p1db is one transient with an amplitude staircase and 100 pF blocks, and ``.ci/run`` prints
       the time of each stage.
     - ``reports/ci_two_cores.md``, one run of ``.ci/run`` under ``taskset -c 0,1``
   * - R9
     - A replica node without Ve4 put DC on R1 and took 18 % of Q4's current.
     - moderate
     - The replica node was dropped. Q1 and Q4 get their currents from their own emitter sinks, and
       R1 returns to VCC.
     - spec rows vce and idd (op bench); q1_ie_drift needs the op_temp bench, ``lna:spec:q1_ie_drift``
   * - R10
     - The thin-oxide voltage row covered only the bias cell.
     - moderate
     - The row lna_lv_mos_voltage covers every sg13_lv device of lna.
     - ``lna:spec:lna_lv_mos_voltage`` is pending, because lna has no sg13_lv device yet
   * - S1
     - A bandgap that rests in its wrong state with Vref near 0.4 V passes bgr_start, which compares
       Vref only with its own final value, and every other bgr row uses an analysis that can find
       the wanted state.
     - serious
     - The start-up bench must measure settling to within 1 % of the wanted state's Vref, which is
       itself checked to be near 1.2 V, and fail when it is never reached. It must also run with
       mismatch samples and at -40 C and 125 C.
     - ``lna:spec:bgr_startup`` is pending until bgr exists, with this rule in its reason
   * - S2
     - ngspice's NF of ``.sp`` is referred to a source at the circuit temperature, so at 125 C a
       value of 3.9 dB is 4.8 dB against a 290 K source.
     - serious
     - The sp bench reads the circuit temperature and reports
       nf = 10 log10(1 + (F - 1) T/290).
     - ``tests/test_benches.py::test_pad_noise_figure_against_290_k`` (a matched 3 dB pad at
       -40 C, 27 C and 125 C against the hand value) and ``test_hot_pad_noise_figure_is_above_its_loss``
   * - C1
     - Input P1dB at rppd and MIM wcs with HBT bcs was -20.59 dBm on the extracted netlist of the
       first sizing, while every corner of the specification held.
     - serious
     - The corners ``passives_slow`` and ``passives_fast`` are in the specification and in every
       trial of the refinement, and the refinement runs p1db at passives_slow with hbt_bcs and
       all_fast.
     - spec row ip1db at passives_slow and passives_fast; ``tests/test_sizing.py`` (the corner
       batch of a trial)
   * - C2
     - The Q4 sink Qs4 ran at a Vce of 0.25 V to 0.29 V at the corners and 0.16 V at all_slow and
       -40 C, with its internal base-collector junction forward-biased.
     - serious
     - Every current sink is an sg13_lv_nmos mirror output (Ms1, Ms4, Mf4), and the op bench prints
       Vds - Vdsat of each from a replica unit at the output's own bias. Vbc of every non-diode HBT
       is a row.
     - own rows sink_margin, sink_margin_mismatch, vbc_max and vbc_max_mismatch;
       ``tests/test_op_bench.py::test_margin_agrees_with_the_unit_on_the_schematic``
   * - C3
     - The diode Q3 carried 0.053 mA to 0.44 mA over 40 samples at tt and 0.08 mA at
       passives_slow, so the shunt path of stage 2 could open.
     - serious
     - Rpd is replaced by Mf4, an output of the g4 mirror that also sets Q4's current, so
       Isink R5 tracks R7 Ic4 over supply, temperature and the resistor corners.
     - own rows q3_current and q3_current_mismatch
   * - C4
     - The bias mirror was ratioed 1:4:8 in area against 1:8.8:63 in degeneration, so Q1's current
       moved by +4.2 % and -6.0 % from -40 C to 125 C with an ideal reference current.
     - serious
     - Both mirrors are repeated units of one width, length and finger count (Mr1 with Ms1, Mr4 with
       Ms4 and Mf4), so their ratios hold at equal density.
     - ``tests/test_mirror_bench.py::test_q1_current_with_an_ideal_reference_stays_within_2_pct``;
       the stretch row q1_ie_drift waits for its op_temp bench (``atrel:benches:op_temp``)
   * - C5
     - With 1 nH in series with VCC and 50 pF across the block, S11 at tt rose to -8.56 dB at
       0.70 GHz, because every bias and stage 1 resistor hung on the pad.
     - serious
     - Stage 1, Iinj and both references take their supply from the filtered rail vq (Rq and Cq),
       so that only R7 and Q4 hang on the pad.
     - ``tests/test_supply.py`` (the same case, and its variant with vq tied to the pad, which must
       fail); the stretch rows of the sp_package bench
   * - C6
     - NF was 4.33 dB at all_fast, 125 C and 2.375 V, and Vce of Q1 1.508 V at all_slow and -40 C.
     - moderate
     - Stretch rows hot at low supply in the specification, and the op bench of every trial runs at
       all_slow and -40 C, all_fast and 125 C at 2.375 V, and tt at 2.375 V and 2.625 V.
     - stretch rows s21_hot_low_supply, s11_hot_low_supply, nf_hot_low_supply and vce_temp;
       ``reports/crossings.md``
   * - P1
     - No HBT sink fits under Q4, because Ic1 R1 + Ie4 R6a <= 2.7 V - 3 Vbe is about 0 V at tt.
     - serious
     - Ms4 is an sg13_lv_nmos sink at a low overdrive with no degeneration, so its drain needs
       only Vdsat plus 50 mV.
     - own rows sink_margin and sink_margin_mismatch
   * - P2
     - The R3 drop floor was wrong for an HBT sink under Q1, and a mirror cannot feed Iinj in the
       0.7 V left across it.
     - serious
     - I1 is the sg13_lv_nmos sink Ms1 (see the design notes), so the relation
       I3 R3 >= Ic1 R1 + Ie1 R2a + 0.19 V of an HBT sink does not apply. The R3 drop is bounded
       above by Vce of Q1 and below by the saturation margin of Ms1. Iinj flows through the rppd
       Rinj from vq, a named term of the noise budget.
     - spec rows vce and vce_mismatch; own rows sink_margin and sink_margin_mismatch;
       ``reports/noise_budget.md`` (the Rinj term)
   * - P3
     - The refinement ran every corner at 27 C and 2.5 V, while the sinks lose headroom at -40 C
       and at low supply.
     - serious
     - Each trial runs op at the temperature and supply ends, with Vce, Vbc, Q3's current and the
       sink margins in the cost, and p1db only where it binds.
     - ``tests/test_sizing.py`` (the corner batch of a trial)
   * - P4
     - Damped decoupling of the pad resonates inside the band with the MIM that is left.
     - serious
     - The loop through the pad is broken by the filtered rail (see C5).
     - ``tests/test_supply.py``
   * - P5
     - A ground wire shared by input and output fails S11 for any amplifier of this gain.
     - moderate
     - The package form of the sp bench models a down-bonded paddle of 0.1 nH, and its figures are
       stretch rows of the project's own.
     - stretch rows s21_package, s11_package, s22_package, nf_package and stability_package; their
       misses are in ``signoff/pending``
   * - A1
     - With 1 nH on VCC and 0.4 nH of shared ground a kick at RFIN grows into a steady 0.5 V
       oscillation at 7.5 GHz at all_fast, and with the package model's 0.1 nH mu is 0.21.
     - critical
     - Not fixed. Every first-order roll-off that was drawn (series resistors in the bases of Q2
       and Q4, a capacitor across R1, R3 or R5, an RC at RFIN or RFOUT, Cc2, separate returns for
       the stage 2 sinks) costs about 1 dB of S21 at 5 GHz for each 0.6 of mu, and the gain window
       and input P1dB leave no such room. Three sizing attempts and a search of added roll-off
       elements are recorded in the report on stability in the package model.
     - spec row stability_assembly (pending, with its figure), spec row stability (met), the
       project's row kick_decay at 0.2 nH (met), and
       ``tests/test_kick_bench.py`` (the review's case at 0.4 nH, kick_decay of at least 0.9)
   * - A2
     - Input P1dB fails at -40 C because Ms4 runs out of headroom, 0.038 V of Vds - Vdsat at
       all_slow, -40 C and 2.375 V.
     - serious
     - Ms4, Mr4 and Mf4 are drawn in units of 60 um by 0.75 um (the same density, 1.5 times
       longer), and the sizing holds the sink margin and Q3's current at -40 C with 2.375 V and at
       125 C with 2.625 V. Q4's emitter current reaches Ms4 on a TopMetal1 strap, so the extracted
       margin at hbt_wcs, -40 C and 2.375 V is 0.055 V (signoff run at 22f8525).
     - the project's rows sink_margin_ends and q3_current_ends (every corner, -40 C to 125 C,
       2.375 V to 2.625 V), the mismatch rows at tt, and the stretch row ip1db_cold
   * - A3
     - The pending reason of s21_temp said that the bandgap would cure it, while Q1's current is
       already flat over temperature.
     - moderate
     - The hot rows are limited by stage 1 at 125 C and by Q4's current, as the design notes
       (section Temperature) give with figures.
     - stretch rows s21_temp, nf_temp, s11_temp and s22_temp, with their reasons in
       ``signoff/pending``
   * - A4
     - Q1's collector swings past 1.5 V under signal, while the Vce rows judge the operating point
       only.
     - serious
     - The p1db testbench prints vce_peak_v, the greatest Vce of any HBT over the settled part of
       the step at the specification's input P1dB.
     - the project's stretch rows vce_peak and vce_peak_cold (pending),
       ``tests/test_benches.py::test_vce_peak_hand_check_ngspice_tt``
   * - A5
     - There is no ESD protection at RFIN and RFOUT, so the signed-off figures are not those of
       the product.
     - serious
     - The pads and the kit's ESD diodes join the assembly testbench with the layout faults.
     - not built yet; ``atrel:faults:*`` and the assembly rows in ``signoff/pending``

The two design faults of the specification are ``[[fault]]`` entries of the sign-off
configuration, each a patch applied to a copy of the project and rebuilt by ``make views layout``.
R3 drawn at twice its resistance must fail spec:s11, and the input transistor cut to a single
emitter (Q1 at Nx = 1 and Q1b removed) must fail both spec:nf and spec:s21. In the faults run of
``signoff run signoff/lna.toml --only faults`` at commit f57c1fc, S11 rose to
-5.65 dB at all_slow with R3 doubled, and with one emitter NF rose to 9.49 dB and S21 fell to
10.14 dB, both at passives_fast.

The minor findings of the first review are in the benches: the sp bench prints flatness_11g_db,
Zout is taken from S22 in the hand model's Rout test, and the NF vector of ``.sp`` is used as a
value in dB.

A mutation draw of the project's own checks (seed 20261222, 24 mutants) left five survivors, each
now with a test: the agreement band of the hand check at exactly 1.5 dB in both argument orders
(``tests/test_hand.py::test_p1db_band_edge_agrees`` and
``test_reflection_band_edge_is_inside_in_both_orders``), the DC solver's count of unknowns
(``test_dc_unknowns_are_the_nodes_and_three_per_transistor``), one sweep folder for each fitted MOS
unit (``test_mosfit_keeps_one_sweep_folder_for_each_unit``), and a target with an unclosed table
header reported with its line (``tests/test_target.py``, case ``unclosed_header``). Each test was
seen to fail with its mutant applied by hand.
