nabias design notes
===================

nabias is a cascoded beta multiplier that sources about 3.5 nA from a 3.3 V
supply with a PTAT slope near 10 pA/K. Two PMOS cascode mirrors force equal
currents into an NMOS pair of ratio 1:2 (M2:M3), so the difference of their
gate-source voltages appears across M14, a long triode NMOS stack that stands
in for a resistor of several Mohm. The gate of M14 is node g, held by the
diode-connected stack M15, which carries mr times the loop current in a third
branch. A fourth branch sources the output current. Every device is a
thick-oxide sg13_hv_nmos or sg13_hv_pmos with W and L of at least 3 um.

This page covers the schematic, its first sizing and the benches that judge
it. The layout of the two matched sub-cells is described at the end; the whole
cell is not drawn yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 2.97 to 3.63 V
   * - VSS
     - supply
     - ground and substrate
   * - IOUT
     - output
     - current sourced into the client's NMOS diode

Circuit
-------

The netlist is written by ``inulay/bias/nabias.py`` from the sizing in
``inulay/bias/sizing.toml``. ``make`` writes it to
``build/netlist/nabias.spice``, with the sub-cells in their own netlists.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Drawn as
   * - M2, M3
     - NMOS core pair, 1:2, in weak inversion
     - nabias_ncore, 2 and 4 units of 3/6 um
   * - M4, M5
     - equal NMOS cascodes, so M2 and M3 see the same drain voltage
     - nabias_ncore, 2 units each
   * - M6, M8, M10, M12
     - PMOS mirrors of branches 1:1:mr:1 (mr = 4), gate line pg
     - nabias_pmirror, 2, 2, 8 and 2 units of 3/6 um
   * - M7, M9, M11, M13
     - PMOS cascodes, gate line pc
     - nabias_pmirror, in their own rows
   * - M8, M9
     - the stacked PMOS diodes that set pg and pc
     - \
   * - M14
     - triode stack in place of the resistor, from s to VSS
     - 64 units of 3/10 um in series, gate g
   * - M15
     - diode stack that sets g
     - 125 units of 3/10 um in series
   * - C1, M1
     - start-up kick: C1 (cap_cmim, 30 x 30 um) from su to VDD, M1 pulls pc
       down while su is high
     - 3/3 um
   * - M16, M17
     - release of the start-up, in series from su to VSS
     - M16 3/3 um with gate g, M17 two units of 3/3 um with gate x

The stacks keep every unit within the models' fitted length of 10 um, and the
schematic lists each unit, so LVS can compare the stacks unit by unit. The
stack gives less current than one device of the same total length, so the
sizing is done on the stacks.

Start-up
~~~~~~~~

During the supply ramp C1 lifts su and M1 pulls the cascode gate line pc
down. That takes pg down through M9 and turns every branch on. Pulling pg
alone does not start the cell, because pc follows VDD through the gate
capacitance of the cascodes and keeps them off (seen in our first start-up
transient). The start-up is released only when both M16 and M17 conduct: M16
needs node g charged, and M17 needs current on the NMOS gate line x. Node g
carries the gates of both stacks and charges slowly, so the kick is held
until the loop current is established. After a brown-out, g may still be charged while the
loop is off. Node x then falls with the loop current, M17 turns off and the
next rise of the supply kicks the cell again. There is no DC re-arm yet, so a
supply that returns very slowly could still leave the cell off.

First sizing
------------

The feasibility sweep's mr = 4 row sets the slope by mr x L15. We took the
upper end of its range, mr x L15 = 5,000 um (M15 of 125 units of 10 um), and
tuned M14 to 64 units for about 3.5 nA at tt. An earlier trial with M15 of
100 units (4,000 um) gave 13.17 pA/K, just outside the window. The sizing
study (``make size``) is not built yet and will refine every entry of
``sizing.toml``.

Benches
-------

Each bench is an ngspice deck in ``benches/`` that instantiates nabias and
sinks IOUT into a 3/6 um hv NMOS diode (XLOAD), as a client's mirror would.
``python3 -m inulay.measure BENCH`` runs as its post step and prints the
figures. Every run uses one ngspice thread and reltol of 1e-4. The output
current is a small difference of gate voltages (about 15 to 20 mV across M14),
and the default reltol of 1e-3 left errors of about 2% between points of one
sweep in our trials.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - dc
     - .dc temp from 27 C to the run's temperature
     - iref_na
   * - tempco
     - .dc temp from 27 down to -20 C and up to 85 C, 1 C steps
     - slope_pa_per_k, the least-squares slope
   * - line
     - the dc bench at 2.97, 3.135, 3.3, 3.465 and 3.63 V
     - iref_change_pct = 100 (max - min) / I(3.3 V)
   * - supply
     - as dc, at 3.63 V and 85 C
     - idd_na, everything drawn from VDD
   * - startup
     - two transients of 6 ms with gear, supply ``DC {vdd} PWL(...)`` ramping
       in 10 us and 1 ms
     - settle_fast_ms, settle_slow_ms
   * - brownout
     - supply settled, dropped to 0.5 V for 5 ms and returned in 1 ms
     - settle_ms, from the start of the return
   * - noise
     - .noise from 1 Hz to 1 kHz of the output current, sensed by a CCVS
     - inoise_pct = 100 x integrated rms / Iref
   * - compliance
     - .dc of a source on IOUT from 0 V to the supply
     - vmin_v, vmax_v where Iout stays within 1%

Operating points
~~~~~~~~~~~~~~~~

With about 190 stack nodes the plain .op is fragile. At -20 C gmin and source
stepping fail at most corners and ngspice falls back to a transient operating
point that is far from the settled current (in our trials it returned
between -81 and 168 nA where the settled current is about 2.7 nA). Every DC
figure is therefore reached by continuation: the first point
of a .dc temp sweep is solved at 27 C from a .nodeset of the main nodes, which
track the supply, and the sweep walks to the run's temperature in 1 C steps.
The post step then refuses a run whose log shows the transient-op fallback, or
whose point breaks Kirchhoff's law: the supply current must be (3 + mr) x Iout
within 1%, the first two units of each stack must carry the same current, M14
must carry Iout and M15 mr x Iout. Under mismatch the branches differ, so the
supply current is held to the sum of the four PMOS mirror currents instead.

The settling time is the last time the output current is outside 5% of its
final value, counted from the start of the ramp. The final value comes from
the .op at the same conditions, and a transient that ends outside the band or
more than 1% from that .op gives no value, so a cell stuck at zero can't pass.

Second methods
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Held against
     - Result
   * - DC point at ss, -20 C
     - a 20 ms transient from a 1 ms ramp
     - 2.6165 nA against 2.6165 nA settled
   * - slope_pa_per_k
     - least squares through settled transients at -20, 27 and 85 C
     - 12.57 against 12.61 pA/K
   * - inoise_pct
     - 4kT/R of a 1 Gohm resistor through the same sensing
     - within 1% (test bound)
   * - settle times
     - made waveforms with known answers
     - within 0.1% (test bound)

The runs are ``tests/test_second_methods.py`` and ``tests/test_measure.py``;
the first two results were printed by the same functions on the sizing above.

Results on the schematic
------------------------

From ``signoff run signoff/nabias.toml`` on the committed sizing. The cell has
no layout yet, so every row is measured on the schematic only.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - iref_nominal
     - 3.15 to 3.85 nA
     - 3.455 nA
     - tt
     - met
   * - ptat_slope
     - 7 to 13 pA/K
     - 12.57 pA/K
     - tt
     - met
   * - line_reg
     - at most 1%
     - 0.982%
     - ff, 85 C
     - met
   * - supply_current
     - at most 40 nA
     - 30.48 nA
     - ff, 85 C, 3.63 V
     - met
   * - startup_fast
     - at most 3 ms
     - 3.559 ms
     - sf, -20 C, 3.63 V
     - missed at 22 of 45
   * - startup_slow
     - at most 3 ms
     - 3.938 ms
     - ss, 85 C, 2.97 V
     - missed at 12 of 45
   * - startup_slow_brownout (ours)
     - at most 3 ms
     - 3.886 ms
     - ss, 85 C
     - missed at 9 of 15
   * - noise
     - at most 1%
     - 0.215%
     - tt
     - met
   * - mismatch (stretch)
     - at most 0.05
     - 0.238
     - tt, 30 samples
     - missed
   * - iref_range (stretch)
     - 2 to 5 nA
     - 2.617 to 4.329 nA
     - ss and ff
     - met

``signoff sim signoff/nabias.toml compliance --schematic`` gives an output
range of 0 to 3.19 V at every corner. The start-up rows, the slope margin of
0.43 pA/K and the line row at ff, 85 C are the open work of the sizing study.

Matched sub-cells
-----------------

nabias_ncore and nabias_pmirror are drawn by ``inulay/primitives/array.py``
and pass DRC and LVS in ``signoff run signoff/nabias.toml``. Each unit is one
SG13_dev PCell instance with our own poly head and Metal1 pads, placed on a
0.5 um router grid. The core pair sits in two rows ``B A B`` that are each
other's mirror image, with a dummy at each row end, so M2 and M3 share their
centroid; the cascodes follow in a row ``A B B A``. The PMOS bank holds two
point-symmetric rows of 7 mirror units and two of 7 cascode units. One
ThickGateOx region covers each array. The NMOS array is closed by a p+ ring to
VSS and the PMOS array by an n-well with an n+ ring to VDD. The router wires
every net on Metal2 and Metal3 and puts the ports on Metal3 above the ring.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Ports
   * - nabias_ncore
     - 48.4 x 17.3
     - NC, X, PC, S, VSS
   * - nabias_pmirror
     - 71.7 x 22.0
     - PG, PC, NC, G, OUT, VDD
