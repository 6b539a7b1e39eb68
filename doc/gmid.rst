gm/ID tables
============

The hand equations of the core size their devices from tables of the kit's
sg13_lv_nmos and sg13_lv_pmos. Each table holds the drain current, the small
signal conductances, the capacitances and the threshold of one device at one
corner over a grid of gate voltage, drain voltage and channel length, all per
micrometre of width. ``rosctank/gmid.py`` writes the tables and looks them up.

The sweep
---------

Every run is a batch ngspice DC sweep of one device at one length and one
corner, with nested sweeps of the gate and drain sources. It runs through the
kit's ``.spiceinit``, copied beside the deck with one thread, and the corner
lines of the specification. The deck is ``templates/gmid.spice.j2``.

.. list-table:: Sweep settings
   :header-rows: 1

   * - Setting
     - Value
   * - Devices
     - sg13_lv_nmos, sg13_lv_pmos
   * - Width
     - 64 um in 16 fingers (ng = 16), the cross pair's own device, divided out of every stored value
   * - Lengths
     - 0.13, 0.15, 0.2, 0.3, 0.5, 1.0 and 2.0 um
   * - VGS
     - 0 to 1.32 V in 133 points (10 mV)
   * - VDS
     - 0 to 1.32 V in 67 points (20 mV)
   * - Corners
     - typ, slow, fast and the four crossings of the specification

The NMOS has its source and bulk at ground. The PMOS has its source and bulk
at 1.32 V, and its gate and drain sources are placed so that they give VSG
and VSD directly. Every PMOS value is stored and returned as a magnitude.

The device is the cross pair's, because its capacitance per micrometre
depends on the fingers. The kit fixes the outer overlap fringe per device and
lets neighbouring fingers share a drain, so a single 5 um finger holds
1.60 fF/um of gate capacitance and 0.94 fF/um at the drain where the pair's
64 um in 16 fingers holds 1.22 and 0.60 fF/um (typ, L = 0.13 um,
VGS = VDS = 0.58 V, one ``.op`` of each). The tables of the first cut, on
the single finger, put the pair's differential capacitance 31 fF above the
schematic's (doc/core.rst). The drain current per micrometre of a 4 um
finger is 5 % below that of a 5 um finger at L = 0.13 um and 3 % below at
L = 0.5 um, and the tail and the diode that mirrors it both read the same
table.

The quantities are the operating-point outputs of the PSP 103 instance inside
the kit's subcircuit, read as ``@n.xm.nsg13_lv_nmos[gm]`` and so on. The
model reports its capacitances without the overlaps, so the table adds them.

.. list-table:: Stored quantities
   :header-rows: 1

   * - Quantity
     - Lookup key
     - Made from
   * - Drain current
     - ``id_a_per_um``
     - the current of the drain source, which is the terminal current
   * - Transconductance
     - ``gm_s_per_um``
     - gm
   * - Output conductance
     - ``gds_s_per_um``
     - gds
   * - Gate capacitance
     - ``cgg_f_per_um``
     - cgg + cgsol + cgdol
   * - Gate to source
     - ``cgs_f_per_um``
     - cgs + cgsol
   * - Gate to drain
     - ``cgd_f_per_um``
     - cgd + cgdol
   * - Drain to gate
     - ``cdg_f_per_um``
     - cdg + cgdol, the drain charge's response to the gate, which in saturation is many times cgd
   * - Drain capacitance
     - ``cdd_f_per_um``
     - cdd + cgdol + cjd, with the drain junction of one finger
   * - Threshold
     - ``vth``
     - vth, in volts and not per width

The gate capacitance is the one an AC drive of the gate sees. The AC deck
``tests/cases/gmid/gate_ac.spice``, run beside a typ corner header,
gives 116.20 fF for the NMOS and 117.16 fF for the PMOS of 64 um in 16
fingers at L = 0.2 um, VGS = 0.59 V and VDS = 0.63 V. ``at_vgs`` of the typ
tables gives 116.20 fF and 117.09 fF there. ``tests/test_gmid.py`` repeats
this comparison on a small table of its own within 2 %, and also holds the
peak gm/ID of weak inversion at typ between 1/(1.6 UT) and 1/UT.

Files
-----

``python3 -m rosctank.gmid sweep [--jobs N] [--out DIR]`` runs every
(device, corner, length) job in parallel, with ``os.cpu_count()`` workers
unless ``--jobs`` says otherwise. Each job has its own run folder
``DIR/runs/DEVICE_CORNER_lL`` with its deck, corner header and log. The
table of each device and corner is ``build/gmid/DEVICE_CORNER.npz``.

.. list-table:: Arrays of a table
   :header-rows: 1

   * - Array
     - Shape
     - Contents
   * - ``lengths_um``
     - (7,)
     - the swept lengths
   * - ``vgs``, ``vds``
     - (133,), (67,)
     - the voltage axes, magnitudes for the PMOS
   * - ``id``, ``gm``, ``gds``, ``cgg``, ``cgs``, ``cgd``, ``cdg``, ``cdd``, ``vth``
     - (7, 133, 67)
     - the quantities above, per micrometre
   * - ``record``
     - scalar
     - JSON with the sweep settings, the corner's process, vdd, temp, res and
       cap, and the SHA-256 of cornerMOSlv.lib, sg13g2_moslv_mod.lib,
       sg13g2_moslv_parm.lib, psp103.osdi and the kit's ``.spiceinit``

A table is read only if its record equals the record that the current
settings, ``spec.yaml`` and kit files give. A missing, stale or garbled
table stops the lookup with an error that names ``make gmid``. The lookup
never runs a sweep.

Lookup
------

``load_table(device, corner)`` returns a table of ``build/gmid``. Its calls
return one dictionary with the keys of the stored quantities and ``gm_id``,
``vgs``, ``vds`` and ``l_um``. For the PMOS, ``vgs`` and ``vds`` mean VSG and
VSD.

.. list-table:: Lookup calls
   :header-rows: 1

   * - Call
     - Finds the point by
   * - ``Table.at_vgs(l_um, vgs, vds)``
     - the gate and drain voltages
   * - ``Table.at_gm_id(l_um, gm_id, vds)``
     - gm/ID along VGS at the drain voltage
   * - ``Table.at_current(l_um, id_a_per_um, vds)``
     - the current density along VGS at the drain voltage
   * - ``Table.currents(l_um, vgs, vds)``
     - arrays of gate and drain voltage, the drain current only

Values between grid points come from a bicubic spline through the grid of
the given length. The length must be one of the swept lengths. A voltage
outside 0 to 1.32 V, a gm/ID or a current outside the table's range at that
drain voltage, or a length not swept raises InputError. Nothing is
extrapolated. ``currents`` serves the core's large-signal equations, which
sweep a pair device through cut-off and triode. It reads a voltage below
zero at zero and one above the top at the top, and its caller checks that
the point it keeps lies inside the grid.

In weak inversion gm/ID rises slightly with VGS to a peak at about 0.2 V and
falls from there. ``at_gm_id`` searches only from the peak upward, so each
gm/ID maps to one gate voltage between weak and strong inversion, and a value
above the peak is an error. The peak is taken on the grid's VGS points. At
VDS = 0 the drain carries no current, so ``at_vgs`` returns NaN for gm/ID
there, and ``at_gm_id`` and ``at_current`` refuse that drain voltage.

Check
-----

``python3 -m rosctank.gmid check`` runs a direct ngspice ``.op`` of each
device at each corner and compares it with the lookup. The first point lies
between grid points (L = 0.2 um, VGS = 0.555 V, VDS = 0.61 V) and is compared
for id, gm, gds and cgg. A second point is found by ``at_gm_id`` at gm/ID =
12 1/V and compared for gm/ID and id. Eight more points are drawn with a fixed
seed over all lengths and the whole grid with VDS above 20 mV. The command
prints every deviation in percent, fails above 2 % and exits with 2 on bad
input and 3 on a failed run.

.. list-table:: Worst deviation of the lookup from a direct .op over all points, in percent
   :header-rows: 1

   * - Corner or crossing
     - Worst deviation
   * - typ
     - 0.066
   * - slow
     - 0.060
   * - fast
     - 0.053
   * - slow_cold
     - 0.055
   * - fast_hot_low
     - 0.087
   * - slow_mos_fast_passives
     - 0.060
   * - fast_mos_slow_passives
     - 0.053

The table gives the run of ``python3 -m rosctank.gmid check --jobs 2`` on
the tables of all seven points, swept on the 64 um device. The largest
deviation is the NMOS drain current at the first point at fast_hot_low.

Cost
----

``taskset -c 2,3 python3 -m rosctank.gmid sweep`` ran the 56 jobs of the
first four points in 12.4 s of wall time on two cores (13.5 s with
``--jobs 2``), and all seven points, 98 jobs, took 23.5 s with ``--jobs 2``
on two cores, on the 5 um device of the first cut. On the 64 um device with
the drain-to-gate capacitance added, ``taskset -c 4,5 python3 -m
rosctank.gmid sweep --jobs 2`` took 26 s for the 98 jobs. Each NMOS table
takes 3.5 MB and each PMOS table 3.9 MB.
The sweep keeps the deck and log of every run and drops ngspice's data
file once the values are read. The check took 7 s.
