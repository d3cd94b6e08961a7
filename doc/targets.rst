Targets
=======

A target file states what the amplifier is sized for: the band, the ports, the supply, the limits
and the corners that judge them. `atrel size`, the final check, the figures file and `atrel table`
all read the same file, so a limit is written once. The default target `targets/uwb_lna.toml` holds
the specification's limits of the block.

Tables
------

.. list-table::
   :header-rows: 1

   * - table
     - keys
     - meaning
   * - ``[band]``
     - ``f_low_ghz``, ``f_high_ghz``
     - band over which S21, S11, S22 and NF are taken as least or greatest
   * - ``[ports]``
     - ``rs_ohm``, ``rl_ohm``
     - source and load resistance of the sp and p1db testbenches
   * - ``[supply]``
     - ``vcc_v``
     - supply of every corner; the ends below give their own
   * - ``[p1db]``
     - ``f_ghz``
     - frequency of the 1 dB compression point, inside the band; left out, the geometric centre of the band
   * - ``[typical]``
     - limit keys
     - limits at the typical corner without mismatch
   * - ``[every_corner]``
     - limit keys
     - limits at every corner of the check, and over every mismatch sample where the figure comes from
       the op or sp testbench
   * - ``[corners]``
     - ``refine``, ``p1db``, ``check``, ``ends``, ``samples``
     - corners of the specification by name; left out, the default target's values

``[band]``, ``[ports]`` and ``[supply]`` must be given, and at least one limit.

Limit keys
----------

.. list-table::
   :header-rows: 1

   * - key
     - figure
     - testbench
   * - ``s21_min_db``, ``s21_max_db``
     - least and greatest S21 over the band
     - sp
   * - ``s11_max_db``, ``s22_max_db``
     - greatest S11 and S22 over the band
     - sp
   * - ``nf_max_db``
     - greatest noise figure over the band, against a 290 K source
     - sp
   * - ``ip1db_min_dbm``, ``op1db_min_dbm``
     - input or output 1 dB compression point at ``[p1db] f_ghz``
     - p1db
   * - ``idd_max_ma``
     - supply current, bias included
     - op
   * - ``vce_max_v``
     - largest collector-emitter voltage of the HBTs
     - op

A return loss of 15 dB, for example, is ``s11_max_db = -15.0``. A window is a ``_min`` and a ``_max``
key in one table. The every-corner S21 floor may not lie above the typical window's top.

Corners
-------

``refine`` lists the corners of every trial of the refinement and must hold ``tt``; ``p1db`` lists
those of its p1db runs, a subset of ``refine``. ``check`` lists the corners of the final check, and
must hold ``tt`` when ``[typical]`` has a limit. ``ends`` are operating points given as
``{ corner = "all_slow", temp_c = -40.0, vcc_v = 2.5 }``; only the op testbench runs there, for the
headroom rows. ``samples`` is the count of mismatch samples at ``tt`` (0 for none). The command line
options ``--samples`` and ``--check-corners`` override the file for one run.

Health rows
-----------

Every target is also held to the block's own rows, which keep the devices in their safe and saturated
regions: the thin-oxide voltage of the specification (``lna_lv_mos_voltage``) and the rows of the
project's configuration (``vbc_max``, ``q3_current``, ``sink_margin``). They are judged at every
corner, at the ends and over the samples, and `atrel table` prints them below the target's rows.

Refinement
----------

The refinement climbs from the hand model's sizing against ngspice until every row holds its aimed
margin or the ``--trials`` budget is spent. A climb that stalls with a row short after moving starts
again on the point where it stalled, with the P1dB estimate calibrated there afresh and the trust
region widened to 0.2 in ln(ohms). The climb is not taken again when that point was already one of
its calibration points, because a second calibration there gives the same offsets and allowance, nor
when the least margin rose by less than 0.005 of its limit over the climb. Such a climb counts as
stalled where it began. A gain of 0.005 of the limit is 0.1 dB of input P1dB at -20 dBm or 0.06 mA
of a 12 mA budget, which does not repay the calibration and the probe of every resistor that another
climb from the same point costs.

A climb that stalls where it began gives way to another start, which is the hand model's best sizing
with one more row at tt. These rows are taken in the order below, relative to the figures of the
first start, and a row that would leave the target's limits is passed over.

#. supply current 10 % higher
#. least gain 1 dB lower
#. supply current 10 % lower
#. least gain 1 dB higher
#. supply current 20 % higher
#. least gain 2 dB lower
#. supply current 20 % lower

The best trial of all the climbs goes to the final check. The search also ends short when no start is
left, or when fewer than 13 trials remain, which a climb needs for its start, a probe of each
resistor and one step.

Verdict
-------

The hand model sizes the target first, at the corners of ``refine``. When its best sizing leaves a
row of the target short, the shortfall is compared with the hand model's known error on that figure.
The bands below are those to which the hand model is held against ngspice, so a shortfall inside its
band is no evidence that the target is out of reach. Where every shortfall lies inside its band, the
refinement goes on, and one warning line on standard error names every short row with its value,
corner and shortfall. A shortfall past its band refuses the target before any simulation. The error names every short row and those past their
bands, and the exit status is 2. With ``--refine-anyway`` the refinement goes on past any refusal,
with the same warning.

.. list-table::
   :header-rows: 1

   * - figure
     - band
     - held by
   * - S11, S22
     - 1.5 dB
     - the hand check, where ngspice gives a reflection below -8 dB
   * - output P1dB
     - 1.5 dB
     - the hand check, against the p1db testbench
   * - NF
     - F - 1 up to 1.25 times that of the limit
     - the hand check, on F - 1 and on every device of at least 5 % of it
   * - S21
     - 0.3 dB
     - the tests of the hand model's gain at the P1dB frequency
   * - input P1dB
     - 1.8 dB
     - the bands of output P1dB and S21 together, because input P1dB is the output's less the gain
   * - supply current
     - 4 % of the limit
     - the tests of the hand model's operating point against the op testbench
   * - largest Vce
     - 0.03 V
     - the same tests

The hand check holds no band on S21 itself, so S21 takes the band of the tests of the gain. An NF
of 3.2 dB against a limit of 3 dB, for example, is an F - 1 of 1.09 times that of the limit and goes
on, while a gain 0.43 dB short is refused.

A final design that misses a row at any corner of the check or in any sample is written to
``design/lna_unmet`` with every miss printed, and the exit status is 1; ``design/lna`` is left as it
was. `atrel table --unmet` prints that design. An interrupted run leaves the design folder as it was
and exits with status 130.

A met design replaces ``sizes.toml``, ``figures.toml`` and the three views of ``design/lna``. A
generated file whose content would not change keeps its header, so a second run on the same code
leaves the checkout clean.
