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

Verdict
-------

The hand model refuses a target before any simulation when its best sizing leaves a row of the target
short; the error names every such row with its value, corner and shortfall, and the exit status is 2.
A final design that misses a row at any corner of the check or in any sample is written to
``design/lna_unmet`` with every miss printed, and the exit status is 1; ``design/lna`` is left as it
was. `atrel table --unmet` prints that design. An interrupted run leaves the design folder as it was
and exits with status 130.

A met design replaces ``sizes.toml``, ``figures.toml`` and the three views of ``design/lna``. A
generated file whose content would not change keeps its header, so a second run on the same code
leaves the checkout clean.
