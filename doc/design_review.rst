Design review findings
======================

The plan of the amplifier and its bias was reviewed before design work started, and a second
reading of the plan and the specification added two cases (S1 and S2). Each finding is listed with
the case that fails, its severity, the fix, and the test or sign-off row that covers it. A row of
``signoff/pending`` is named where the part it needs is not built yet.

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
     - spec row ip1db at hbt_bcs and all_fast; ``atrel:hand:p1db_estimate`` is pending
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
     - ``tests/test_hand.py::test_noise_against_ngspice`` and ``test_noise_fault_is_caught``
       (the input pair's noise doubled by a patch)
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

The minor findings of the first review are in the benches: the sp bench prints flatness_11g_db,
Zout is taken from S22 in the hand model's Rout test, and the NF vector of ``.sp`` is used as a
value in dB.
