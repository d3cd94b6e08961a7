bgr layout
==========

The bandgap cell ``bgr`` is drawn by ``atrel/layout/bgr.py`` from the kit's SG13_dev PCells with
klayout.db, in the manner of the amplifier's layout. The diode array and the rppd resistors stand
above a routing channel, and the MOS rows and the cap_cmim capacitor stand below it, mirrored so that
every part faces the channel with its Metal2 stubs. Each net has one Metal3 track in the channel.
Upper stubs drop onto their track on Metal2, and lower stubs rise on Metal4.

Device list
-----------

The generator reads its devices from a sizes file or from the cell's netlist. In a sizes file each
table is one device, or a set of repeated units that the netlist lists as ``NAME_1`` to ``NAME_N``.

.. list-table::
   :header-rows: 1

   * - key
     - meaning
   * - ``kind``
     - npn13G2, rppd, cap_cmim, sg13_lv_nmos, sg13_hv_nmos, sg13_lv_pmos or sg13_hv_pmos
   * - ``pins``
     - nets in the kit's pin order (npn13G2 c, b, e, bn; rppd 1, 2, bn; MOS d, g, s, b)
   * - ``nx``
     - emitters of an npn13G2, which must be 1 in the diode array
   * - ``w_um``, ``l_um``, ``ng``
     - size of one unit
   * - ``units``
     - number of repeated units

A netlist is read as the same list. Instances ``NAME_k`` of one model, size and pins become the
units of ``NAME``, and a line that is not a kit device of the subcircuit, a value that is not a
number, ``m`` other than 1 or a bent rppd stops the generator with an error.

Placement follows from the pins, so the final netlist needs no extra keys. The two sets of npn13G2
diodes (collector and base on one net, emitter and bulk on GND) form the array, and an npn13G2 with
every pin on GND is a dummy. Two sg13_lv_nmos of the same shape on one source net other than GND are
the amplifier's input pair. The remaining MOS devices go into one row for each kind, gate and body
net, so the mirror devices from VCC share a row and one NWell.

Diode array
-----------

The diodes stand in the array of exact size nearest to a square, 9 rows by 12 columns for 12 and 96
units. The smaller set takes places on a lattice of the array's proportions, each together with its
mirror image through the centre, so the centroids of both sets lie at the array's centre. A ring of
dummy units surrounds the array, and the device list must hold exactly as many dummies as the ring
needs (46 for 9 by 12). A p+ guard ring on GND encloses the whole array.

Inside each unit, collector and base are joined on Metal1 and taken down to a Metal3 bus of their
net below the unit row. The buses of one net join a Metal2 column at one side of the array. Emitters
rise to Metal4 stripes over each row, which run to ground columns on both sides.

MOS rows
--------

Every MOS unit has a contacted gate bar below its fingers, with a Metal2 stub at its left, and each
source and drain strip rises on Via1 to a Metal2 column down to the channel. The input pair's units
are interdigitated as A B B A, repeated, so the pair needs an even number of units. A body tap runs
over each row, n+ in a common NWell for PMOS and p+ for NMOS, and a thick-gate row lies under one
ThickGateOx shape.

Ports
-----

Each port is a Metal3 track of the channel, with its pin and label at the cell's left edge.

.. list-table::
   :header-rows: 1

   * - port
     - use
   * - VCC
     - supply, PMOS sources and NWell
   * - GND
     - ground, substrate taps and guard ring
   * - VREF
     - reference voltage
   * - IBIAS
     - bias current output

Verification
------------

Until the circuit's netlist exists, the layout is checked with the provisional device list
``tests/cases/bgr_provisional.toml`` and its netlist ``tests/cases/bgr_provisional.spice``, whose
amplifier, start-up and mirror devices stand in for the final circuit. At commit e3cdcf6,
``make layout-bgr BGR_SIZES=tests/cases/bgr_provisional.spice`` followed by ``signoff run COPY
--only drc,lvs,pex``, on a copy of ``signoff/lna.toml`` whose bgr entry names that netlist and
``build/gds/bgr.gds``, gave no DRC violation, an LVS match of 189 devices and 4 ports, and an
extraction with ``parasitics = "rc"``. The cell measured 238.48 um by 154.21 um (36,776 um2). The
stretch row on area counts the amplifier and its bias together, and was already missed without
bgr. The tests in ``tests/test_bgr_layout.py`` check the common centroid, the dummy ring, the
interdigitated pair, the port labels and the failing inputs.
