nabias design notes
===================

nabias is a cascoded beta multiplier that sources about 3.5 nA from a 3.3 V
supply with a PTAT slope of about 12.6 pA/K. Two PMOS cascode mirrors force
equal currents into an NMOS pair of ratio 1:2 (M2:M3), so the difference of
their gate-source voltages appears across M14, a long triode NMOS stack that
stands in for a resistor of several Mohm. The gate of M14 is node g, held by
the diode-connected stack M15, which carries mr times the loop current in a
third branch. A fourth branch sources the output current. Every device is a
thick-oxide sg13_hv_nmos or sg13_hv_pmos with W and L of at least 3 um.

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
     - PMOS mirrors of branches 1:1:mr:1 (mr = 5), gate line pg
     - nabias_pmirror, 2, 2, 10 and 2 units of 3/6 um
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
     - 100 units of 3/10 um in series
   * - C2
     - coupling from g to x that offsets M14's gate-to-channel charge
     - cap_cmim, 15.7 x 15.7 um
   * - C1, M1, M20
     - start-up kick: C1 (cap_cmim, 42.2 x 42.2 um) from su to VDD feeds the
       diode M20, and M1 mirrors that current out of pc
     - M1 3/3 um, M20 3 units of 3/3 um in series
   * - M16, M17
     - release of the start-up, in series from su to VSS
     - M16 5 units of 3/10 um in series with gate g, M17 three units of
       3/3 um with gate x

The stacks keep every unit within the models' fitted length of 10 um, and the
schematic lists each unit, so LVS can compare the stacks unit by unit. The
stack gives less current than one device of the same total length, so the
sizing is done on the stacks.

Start-up
~~~~~~~~

During the supply ramp C1 drives a current into su and M1 pulls the cascode
gate line pc down. M20, a diode on su, turns the kick into a current that M1
mirrors about three times, so a fast ramp can't pull pc to the rail and
overshoot the loop far. Pulling pc takes pg down through M9 and turns every
branch on. Pulling pg alone does not start the cell, because pc follows VDD
through the gate capacitance of the cascodes and keeps them off.

The kick is released through M16 and M17 in series. M16 shares its gate with
M15 and M17 with M2, so su is pulled down only when both the M15 branch and
the M2 branch carry current. After a brown-out, g may still be charged while
the loop is off. Node x then falls with the loop current, M17 turns off and
the next rise of the supply kicks the cell again. M20 also drains su once C1
stops charging, so the kick ends with the ramp at the latest.

The DC re-arm is there to restart a loop that collapses on a steady supply.
M18, an hv PMOS with its gate at VDD, charges node arm with its off-state
leakage, and M21 pulls pc down once arm rises. M19 copies about 7% of the
M2 current and holds arm at VSS while the loop runs. Most of the leakage
is gate-induced drain leakage, so it grows with W and with the voltage
across M18, and it spans four decades over the corners:

.. list-table:: Whole drain current of M18 (3/3 um, 3.3 V across it), from ``python3 -m inulay.bias.leakage RUNS``
   :header-rows: 1

   * - Corner
     - -20 C
     - 27 C
     - 85 C
   * - ss
     - 4.0 fA
     - 15 fA
     - 1.2 pA
   * - fs
     - 13 fA
     - 73 fA
     - 1.9 pA
   * - tt
     - 0.14 pA
     - 0.54 pA
     - 4.3 pA
   * - sf
     - 0.76 pA
     - 2.1 pA
     - 9.6 pA
   * - ff
     - 3.9 pA
     - 8.2 pA
     - 22.8 pA

At ss, -20 C the 4 fA is mostly the simulator's gmin of 1e-15 S across the
drain junction, and the device's own gate-induced drain leakage there is
0.66 fA. Once settled, the start-up draws the leakage of M18 and the off
currents of M1 and M21 at pc from VDD, which the startup_static row holds to
1% of Iref.

The collapse bench holds g at VSS for 1 ms on the settled cell and then waits
up to 5 s. The hold does not empty the loop, because it leaves charge on x, so
the bench times the restart of a loop whose node g alone was held. Where arm
rose past its threshold first, the time is the re-arm's: 13 ms at ff, 85 C,
0.25 s at tt, 27 C and 1.2 s at tt, -20 C (``python3 -m inulay.bias.restart
RUNS --stop 5 --at tt:typ:27 ff:wcs:85 tt:typ:-20 ss:bcs:85``). In those runs
arm rises at 75.6, 1.75 and 0.465 V/s at ff, 85 C, tt, 27 C and tt, -20 C.
With M18's leakage from the table (22.8, 0.54 and 0.14 pA) that gives 0.30 pF
on arm at all three, about the gate of M21's 90 um2 at the 3.3 fF/um2 of a
3/10 um unit. The loop comes back once arm passes 0.24 to 0.33 V.

At ss, 27 C and -20 C the charge left on x restarts the loop before arm
rises, so there the bench times a regrowth and not the re-arm. The run above
also gave 86 ms at ss, 85 C, which is not counted as a re-arm time, since
arm's rise there was not recorded.

At ss and fs, -20 C nothing restarts within the 5 s. Runs over 12 s
(``--stop 12``) restarted the loop at ss after 7.2 s (bcs) and 7.5 s (wcs)
and at fs after 6.1 s (bcs) and 6.3 s (wcs). Arm never rose above 31 mV at ss
and 0.16 V at fs, below the 0.24 V at which the other corners restarted, so
M21 had not pulled pc and the loop grew back from what the hold left. With
gmin set to 1e-17 S (``--gmin 1e-17``) the loop at ss with wcs, -20 C had not
restarted after 12 s, and arm was still rising at about 8 mV/s. At that rate
arm would reach 0.25 V after about 30 s, and with the device's own 0.66 fA on
0.30 pF after about two minutes. No run has followed it that far.

A loop emptied at every node was tried on the extracted cell. With pc held at
VDD and x, g and arm held at VSS together for 1 ms, it failed to restart
within 5 s at ss, 27 C and at ss and fs, -20 C. Those runs were made for the
review of these notes (issue 28) and are not a project bench. No requirement
sets a restart time on a steady supply, since the start-up rows name supply
ramps and every ramp starts the cell. M18's leakage can't be raised for ss,
-20 C, because the static row bounds it at ff, 85 C (doc/design_review.rst,
U4).

An earlier form of the bench emptied g with an ideal 1 uA sink for 20 us.
That drove g to -0.7 V, and g's slow return from there, not the re-arm, set
the restart of 25 to 31 s at ss, -20 C (the third review's run, and ours
with ``--stop 100`` on that bench). A switch that held g for only 20 us left
2 to 3% of the current, from which the loop grew back by itself in 9 to
15 ms at tt, 27 C, ff, 85 C and tt, -20 C (the same command with the hold
edited to 20 us).

Sizing
------

The sizing is held in ``inulay/bias/sizing.toml``. It was written by
``make size`` (``python3 -m inulay.bias.size --runs RUNS --workers 8
--write``, in a scratch folder RUNS), which runs outside CI. ``make`` and CI only read the file.

Derivation and device fits
~~~~~~~~~~~~~~~~~~~~~~~~~~

``inulay/bias/derive.py`` solves the loop in sympy. M2 and M3 run in weak
inversion with their bulk at VSS, and M3's source sits at s, so the voltage
across M14 is V_R = n_eff UT ln 2 with n_eff near 1 rather than the slope
factor n. M14 is a triode conductance set by g, and g is the gate voltage that
carries mr x Iref in M15. Both stacks follow the law of a stack of units
rather than that of one long device. ``inulay/bias/fits.py`` fits the
parameters from ngspice sweeps of single sg13_hv_nmos units at the unit sizes.
The triode conductance is fitted on gate voltages of 0.85 to 1.0 V, around
node g.

.. list-table::
   :header-rows: 1

   * - Parameter
     - -20 C
     - 27 C
     - 85 C
   * - n (3/6 um unit)
     - 1.349
     - 1.377
     - 1.426
   * - n_eff of the pair
     - 1.018
     - 1.014
     - 1.011
   * - k' of the triode stack unit (uA/V2)
     - 164.7
     - 138.1
     - 109.1
   * - VT of the triode stack unit (V)
     - 0.670
     - 0.627
     - 0.566

From ``python3 -m inulay.bias.derive RUNS``, at the committed mr and
M15. The formula gives 64 units of M14 for 3.5 nA. At the committed M14
it predicts 3.443 nA and 12.04 pA/K where the benches give 3.455 nA and
12.57 pA/K. The law of one long device would predict 3.660 nA,
so the stacks carry about 6% less current (R14).

The coupled budget
~~~~~~~~~~~~~~~~~~

Slope, line regulation and supply current follow from the product mr x L15.
Stage 1 of ``make size`` tunes M14 for 3.5 nA at each point (the committed run,
and for the mr = 4 rows an earlier run of the same stage):

.. list-table:: Slope and line regulation against mr x L15, mr = 4
   :header-rows: 1

   * - M15 units (mr x L15)
     - M14 units
     - Iref at tt (nA)
     - Slope (pA/K)
     - Worst line (%)
     - Supply (nA)
   * - 100 (4,000 um)
     - 56
     - 3.417
     - 13.17
     - 1.011
     - 30.48
   * - 125 (5,000 um)
     - 64
     - 3.455
     - 12.57
     - 0.983
     - 30.48
   * - 150 (6,000 um)
     - 71
     - 3.521
     - 12.11
     - 0.951
     - 30.76

4,000 um misses both the slope and the line row. Longer stacks help both but
load node g, as the next tables show.

.. list-table:: Supply current and start-up against mr, mr x L15 about 5,000 um
   :header-rows: 1

   * - mr
     - M15, M14 units
     - Iref at tt (nA)
     - Slope (pA/K)
     - Supply at ff, 85 C, 3.63 V (nA)
     - Worst settling, six conditions (ms)
   * - 4
     - 125, 64
     - 3.455
     - 12.57
     - 30.48
     - 3.94
   * - 5
     - 100, 64
     - 3.455
     - 12.57
     - 34.83
     - 3.29
   * - 6
     - 83, 64
     - 3.432
     - 12.52
     - 38.96
     - 3.37

The supply current is (3 + mr) times the output current, so mr = 6 keeps
only 2.6% of margin on the 40 nA row. The study takes mr = 5, which starts
fastest and keeps 13% of margin.

Start-up and node g
~~~~~~~~~~~~~~~~~~~

After the kick the loop settles with one slow pole at node g, which carries
the gates of both stacks. ``inulay/bias/pole.py`` measures it as the
admittance that the running loop presents to a small AC current into g. Its
test holds the time constant against the step response of the same cell
(1.106 ms against 1.118 ms at the first sizing). The gate capacitance of the
stacks alone comes from one 3/10 um unit (3.125 fF/um2 in saturation and
4.114 fF/um2 in triode, as ``python3 -m inulay.bias.pole RUNS --unit`` prints
them). The stack-gate column below is that capacitance times the gate area.

.. list-table:: Node g at tt, 27 C (``python3 -m inulay.bias.pole RUNS --point ...``)
   :header-rows: 1

   * - mr, M15, M14 units
     - Stack gates (pF)
     - Seen by the loop (pF)
     - Conductance (nS)
     - Time constant (ms)
   * - 4, 100, 56
     - 16.29
     - 28.10
     - 30.96
     - 0.908
   * - 4, 125, 64
     - 19.62
     - 32.58
     - 29.15
     - 1.118
   * - 4, 150, 71
     - 22.83
     - 36.75
     - 27.90
     - 1.317
   * - 5, 100, 64
     - 17.27
     - 35.54
     - 36.44
     - 0.975
   * - 6, 83, 64
     - 15.68
     - 39.13
     - 43.59
     - 0.898
   * - 6, 83, 64 with C2 of 35 um
     - 15.68
     - 27.12
     - 43.59
     - 0.622
   * - 6, 83, 64 with C2 of 45 um
     - 15.68
     - 19.29
     - 43.59
     - 0.443

The loop sees far more capacitance than the gates. M14's gate-to-channel
charge moves s with every change of g, M3 passes that to the mirrors, and the
mr branch returns it to g, so the excess grows with mr and cancels most of
the gain of a larger mr. To settle to 5% within 3 ms after a 1 ms ramp, the
loop must start within about 2 ms of its final current at a time constant
near 1 ms, so the start-up has to land the loop close to its final current.
The C1 kick does not. After a 10 us ramp it overshoots (up to 9.9 nA at sf,
-20 C, 3.63 V), and after a 1 ms ramp it leaves the loop at about 65% of its
final current at the end of the ramp (ss, 85 C, 2.97 V).

C2, a cap_cmim from g to x, cancels most of that excess, because it moves
M3's gate with its source. The slow ramps then settle in 1.0 to 2.7 ms, but
after a fast ramp the overshoot of g falls quickly, C2 pulls x down with it
and the loop falls back to zero current. Without a re-arm at DC the cell then
stays off, and the leakage re-arm that came later is far too slow to save
the start-up rows (Start-up). With the first start-up and C2 of 35, 45 or
52 um side at mr = 6, every fast ramp of the six conditions ended that way.
Limiting the kick with a diode M20 beside M1 keeps the loop alive after most
fast ramps, but a weak diode leaves the slow kick too weak, so the search has to
balance C1, M20 and C2.

Start-up attempts
~~~~~~~~~~~~~~~~~

Every attempt below was judged on the six conditions that were worst in the
signed-off grid: sf -20 C 3.63 V, ss 85 C 2.97 V, tt 27 C 3.3 V, ff -20 C
2.97 V, fs 85 C 2.97 V and ss -20 C 2.97 V, each after both ramps. The last
column says whether the circuit is still in the tree, so that the attempt can
be run again from ``inulay/bias/sizing.toml`` with other sizes. The two
marked "no" were circuits of their own, which were removed.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst settling (ms)
     - In the tree
   * - mr = 4, first sizing (C1 30 um, M1 3/3, M16 3/3, M17 2 x 3/3)
     - 3.94
     - yes
   * - weaker M1 (3/10, 3 x 10 um stack, 6/10)
     - 3.95 to 3.97
     - yes
   * - later release (M16 of 3 or 6 units of 10 um, M17 of 4 or 8 units)
     - 3.8, or no start
     - yes
   * - C1 of 7, 20, 40 and 45 um
     - no start after the slow ramp at 7 and 20 um, above 3.9 ms at 40 and 45 um
     - yes
   * - capacitive divider on su (30 and 45 um)
     - 4.03, or no start
     - no
   * - PMOS pull-up on su with gate pg
     - never released
     - no
   * - mr = 5 and mr = 6 at 5,000 um (stage 1)
     - 3.29 and 3.37
     - yes
   * - C2 from g to x, mr = 6, C1 30 um (35, 45 and 52 um)
     - no start after every fast ramp
     - yes
   * - search over C1, C2, M16, M17, M1 and a diode M20 on su, mr = 6
       (36 trials of two trial runs of the stage-2 search before it went
       into ``make size``)
     - 3.68 best, most trials with no start
     - yes
   * - ``make size``, the committed run: mr = 5, then 90 trials of the search
       over C1, C2, M16, M17 and M20 (seed 11, four generations)
     - 3.17 (C1 42.2 um, C2 15.7 um, M16 5 x 3/10 um, M17 3 x 3/3 um, M20
       3 x 3/3 um), committed
     - yes

With the default gmin these runs at ss, -20 C ended 2 to 3% above the .op
and gave no value. That was the simulator: the transient's initial point
needed source stepping, which leaves currents that scale with gmin. Every
bench now sets gmin and abstol to 1e-15 (signoff/nabias.toml), and the
startup_final row holds the current 30 ms after a 1 ms ramp within 0.5% of
the .op at every corner at -20, 27 and 85 C. The DC rows did not move: with
the re-arm devices left out, the dc, tempco and line benches with gmin and
abstol set gave 3.45474 nA, 12.5696 pA/K and 0.9826% (ff, 85 C), the figures
of the runs before the change.

The second redesign
~~~~~~~~~~~~~~~~~~~

The aim for the redesign was a kick released by the loop current alone, a
re-arm at DC, and settling within 2.5 ms at -20 C at every corner and cap
pairing. Each attempt was run with ``/tmp`` copies of the startup bench on
eleven hard conditions: sf with wcs, ss with wcs and fs with wcs at -20 C and
3.63 V, ss at -20 C and 3.3 V, ss and fs at 85 C and 2.97 V, ff at 85 C and
3.63 V, ff with bcs and sf with bcs at -20 C and 2.97 V, ss at 27 C and
2.97 V, and tt. The worst of both ramps is given. These runs were a
screening outside the project, so the table records them but no command of
the project repeats them.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst settling (ms)
     - Where it misses
   * - release by x alone, a cap of 35 to 50 um from VDD to g that precharges
       g, C1 of 33 to 42 um, M17 of 1 to 3 units, C2 of 0 to 30 um (16 variants)
     - 3.48 to 3.96, and no start after fast ramps with C2 of 30 um
     - slow ramps at 85 C and 2.97 V from below, 3.63 V at -20 C from above
   * - release by g and x in series (the committed circuit) with C1 of 36 to
       44 um, M16 of 1, 2, 5 or 10 units, M16 of 3/3 um, M17 of 2 to 6
       units, M20 of 2 to 10 units with M1 of 1 to 3 units, C2 of 0 to 20 um
       (42 variants)
     - 3.15 at best, 3.17 committed
     - slow ramp at 3.63 V, -20 C from above and at 2.97 V, 85 C from below
   * - release by the loop current alone: no M20, M1 a stack of 10 or 30
       units of 3/10 um, C1 of 20 or 30 um (3 variants)
     - fast ramps 1.2 to 2.8 ms in two of them, slow ramps up to 4.3 ms or 1 to 6%
       short of the .op at 6 ms
     - every slow ramp, from below
   * - DC re-arm by M18, M19 and M21 added to the committed circuit
     - unchanged (within 0.01 ms)
     -

The misses come from the kick itself. C1 turns the supply ramp into a current
(about 25 to 30 nA in M1 during a 1 ms ramp), and the release compares a
copy of the loop current with it, so the loop is handed over at an absolute
current. The cell's own current is PTAT, 2.6 nA at -20 C and 3.9 nA at
85 C at ss. The same kick therefore overshoots at -20 C (up to 10 times the
final current at 3.63 V) and leaves the loop short at 85 C and 2.97 V, and
the loop then closes the rest with its one pole at g of about 1 ms. From
20% off at the end of a 1 ms ramp that takes 2 ms. Moving C1, M16 or M17
trades the cold misses against the hot ones, and no size met both. Releasing
on loop current alone, without M20, ends the slow kick as soon as the loop
conducts, far too early. A kick that scales with the loop's own current, or
a faster pole at g, would be the next designs to try. The start-up rows stay
open with their best figures (see Results).

The best variant of each of the three attempts is kept as a sizing in
``inulay/bias/attempts/``, with the committed re-arm in place of the leakage
pull on su that the screening used. The generator draws each of them from
its sizing (``release = "x"`` leaves M16 out, ``m20_units = 0`` leaves M20
out, and ``[precharge]`` adds C3 from VDD to g), so the records can be run
again on the 31 conditions of ``make size``::

    python3 -m inulay.bias.size --startup-only --workers 6 --runs RUNS --sizing inulay/bias/attempts/NAME.toml

.. list-table:: The three attempts on the 31 start-up conditions, worst of both ramps
   :header-rows: 1

   * - Sizing
     - Worst (ms)
     - Cold misses (-20 C)
     - Hot misses (85 C, 2.97 V)
   * - ``release_by_x_precharge`` (C1 33 um, C3 42 um, M17 3 x 3/3 um)
     - 3.49
     - slow ramp at 3.63 V up to 3.35 ms (sf and ss with wcs), 3.06 ms at tt
     - slow ramp 3.49 ms at ss, 3.35 ms at fs
   * - ``release_by_g_and_x`` (the committed circuit, M16 of one 3/10 um unit)
     - 3.16
     - slow ramp at 3.63 V up to 3.16 ms (sf with wcs), 3.14 ms (ss with wcs)
     - slow ramp 3.14 ms at ss, 3.10 ms at fs
   * - ``release_by_loop_current`` (no M20, M1 of ten 3/10 um units, C1 30 um)
     - 3.77
     - every fast ramp, 2.99 to 3.20 ms
     - slow ramp 3.77 ms at fs
   * - committed (``inulay/bias/sizing.toml``)
     - 3.19
     - slow ramp at 3.63 V, 3.19 ms (sf with wcs)
     - none (2.99 ms at ss)

Without M20 the .op failed at three conditions (ss with bcs at 85 C, and ss
with bcs and with wcs at -20 C, all at 2.97 V), because su then has no DC
path but the release, so that run gave 28 conditions. The last column of the
committed sizing shows the bind. With 2.99 ms after
the slow ramp at 85 C and 2.97 V, the committed kick has no strength to spare
at the hot end, and every change that shortens the cold 3.63 V settling
lengthens that one. These are the runs of this table, one ``--startup-only``
run for each sizing.

Mismatch and area
~~~~~~~~~~~~~~~~~

``python3 -m inulay.bias.mismatch RUNS`` runs the dc bench at tt, 27 C with
the kit's mismatch models, one run for each seed, and keeps the post step's
checks. It runs the schematic, another netlist of nabias with ``--netlist``
(such as ``build/extracted/nabias.spice``, written by ``make build`` and
``signoff extract signoff/nabias.toml nabias``), or the schematic written
one instance a unit with ``--units-apart``. The 95% interval that it prints
is a bootstrap of the samples (10,000 resamples at a fixed seed). ``--hand``
prints the hand estimate below in place of the runs. These runs are outside
CI, and signoff's mismatch row keeps its own 30 samples.

The kit draws four terms for every hv MOS instance.

.. list-table:: Mismatch terms of the kit's hv MOS (sg13g2_moshv_mismatch.lib), one sigma
   :header-rows: 1

   * - Term
     - NMOS
     - PMOS
     - Scaled by
   * - delvto, threshold shift
     - 7 mV um
     - 4.5 mV um
     - 1/sqrt(m W L)
   * - factuo, mobility factor
     - 0.5% um
     - 0.4% um
     - 1/sqrt(m W L)
   * - dw and dl
     - 3 nm
     - 3 nm
     - none, drawn once per instance

An instance of m units therefore has the threshold and mobility spread of m
separate units, and only dw and dl depend on how the units are written. On a
3/6 um unit they move the current factor by 0.1% (dw) and 0.05% (dl), while
the threshold term of M2 (two units, 1.17 mV) moves Iref by 12%.

The hand estimate adds Pelgrom's terms of every device in quadrature, each
weighted by how far Iref moves when that device's threshold or current
factor moves. The weights come from the dc bench without mismatch, with
delvto of every unit of one device moved by +-0.2 mV and factuo by +-0.5%
(central differences, small enough that the post step's 1% checks still
hold). Devices that are not listed contribute less than 0.0001 each.

.. list-table:: Sensitivity of Iref and each device's part of sigma/mean, tt, 27 C (``python3 -m inulay.bias.mismatch RUNS --hand --workers 2`` at commit 18dba6a)
   :header-rows: 1

   * - Device
     - Units
     - Threshold sigma (mV)
     - Iref per mV (%)
     - Part of sigma/mean
   * - M2
     - 2 of 3/6 um
     - 1.17
     - +10.43
     - 0.122
   * - M3
     - 4 of 3/6 um
     - 0.83
     - -10.43
     - 0.086
   * - M8
     - 2 of 3/6 um
     - 0.75
     - +15.80
     - 0.119
   * - M6
     - 2 of 3/6 um
     - 0.75
     - -9.24
     - 0.069
   * - M12
     - 2 of 3/6 um
     - 0.75
     - -2.50
     - 0.019
   * - M10
     - 10 of 3/6 um
     - 0.34
     - -4.07
     - 0.014
   * - M14
     - 64 of 3/10 um
     - 0.16
     - -0.91
     - 0.0015
   * - M15
     - 100 of 3/10 um
     - 0.13
     - +0.91
     - 0.0012
   * - All, units with m
     -
     -
     -
     - 0.2043
   * - All, one instance a unit
     -
     -
     -
     - 0.2042

An offset on M2 or M3 moves the voltage across M14, and both weigh the same
per mV, and M3 with twice the units has the smaller part. M8 is the
diode that sets pg, so an offset on it moves every copy against its own
branch: M6 in the loop, M10 into M15 and M12 to the output. Its weight is
the sum of theirs (9.24 + 4.07 + 2.50 = 15.81% per mV), which gives it as
large a part as M2. The core pair gives 0.149 and the PMOS mirror 0.140 of
the total. The threshold terms alone give 0.2040, so the mobility, dw and
dl terms change the total in the fourth digit, and writing the units apart
changes it by 0.0001.

The runs agree with the estimate and with each other. For 200 samples the
95% interval of sigma/mean runs from about 0.9 to 1.1 times the figure, and
every interval below holds the hand figure of 0.204. All runs are at tt,
27 C, 3.3 V, with seeds that signoff does not use.

.. list-table:: Sigma/mean of Iref by view
   :header-rows: 1

   * - View
     - Seeds
     - Mean Iref (nA)
     - Sigma/mean
     - 95% interval
     - Command (``python3 -m inulay.bias.mismatch RUNS --workers 2``, with)
   * - Schematic, units with m
     - 1001 to 1200
     - 3.469
     - 0.195
     - 0.177 to 0.213
     - ``--first 1001 --seeds 200``
   * - Schematic, one instance a unit
     - 1001 to 1200
     - 3.478
     - 0.209
     - 0.189 to 0.227
     - ``--first 1001 --seeds 200 --units-apart``
   * - Schematic, one instance a unit
     - 1201 to 1400
     - 3.528
     - 0.199
     - 0.178 to 0.219
     - ``--first 1201 --seeds 200 --units-apart``
   * - Extracted
     - 1001 to 1200
     - 3.650
     - 0.207
     - 0.186 to 0.226
     - ``--first 1001 --seeds 200 --netlist build/extracted/nabias.spice``
   * - Extracted
     - 1201 to 1400
     - 3.478
     - 0.204
     - 0.184 to 0.223
     - ``--first 1201 --seeds 200 --netlist build/extracted/nabias.spice``
   * - Schematic, units with m
     - 1 to 30
     - 3.635
     - 0.238
     - 0.167 to 0.293
     - ``--first 1 --seeds 30``
   * - Extracted
     - 1 to 30
     - 3.485
     - 0.195
     - 0.127 to 0.250
     - ``--first 1 --seeds 30 --netlist build/extracted/nabias.spice``

The schematic with m over seeds 1001 to 1200 ran at commit 628c891 and every
other row at 18dba6a. The seeded runs are the same code at both commits, and
the extracted netlist, from ``make build`` and ``signoff extract
signoff/nabias.toml nabias``, is the same file at both. Each view's
figure lies within the other views' intervals, so the two ways of writing
the units give the same spread, and the schematic keeps its units as one
instance with m.

The second review found 0.238 on the schematic and 0.182 after extraction
(W5). Both are 30-sample figures, whose 95% interval spans about 0.7 to 1.3
times the figure, and they come from different draws as well as different
views. The 0.238 is our runner's on seeds 1 to 30 (the last but one row
above), and the 0.182 is signoff's samples 1 to 30, where our runner gives
0.195 on the same netlist and seeds. Signoff loads the cap library with its
mismatch models, whose draws for C1 and C2 shift the random sequence, so
seed N of our runner and sample N of signoff are different samples. Our
deck for seed 1 on the extracted netlist gave 3.118 nA, and the same deck
with the cap library's mismatch models loaded gave 1.778 nA, signoff's value
for its sample 1 (one-off runs). The intervals of 0.238 (0.167 to 0.293,
above) and of 0.182 (about 0.15 to 0.25 for 30 normal samples) both hold the
hand figure of 0.204, and no difference between the views remains to be
explained.

The first 200 extracted samples had a mean of 3.650 nA, 0.18 nA above the
schematic's over the same seeds, which is 2.5 times the standard error of
that difference. Seeds 1201 to 1400 on the same netlist gave 3.478 nA, so we
read it as a draw of the sampling and not as a property of the extracted
cell. Iref without mismatch is 3.4548 nA in both views.

Sigma/mean falls with the square root of the matched gate area, as long as
the loop's weights stay those above.

.. list-table:: Sigma/mean of Iref at tt, 27 C, mr = 4
   :header-rows: 1

   * - Core units, mirror units (W/L um)
     - Seeds
     - Sigma/mean
   * - 3/6, 3/6
     - 30
     - 0.238
   * - 6/12, 6/12
     - 30
     - 0.120
   * - 20/10, 20/10
     - 30
     - 0.0718
   * - 50/10, 50/10
     - 30
     - 0.0455
   * - 80/10, 40/10
     - 30
     - 0.042
   * - 80/10, 40/10
     - 200 (seeds 1001 to 1200)
     - 0.0350

The 5% row needs core units of about 50/10 um. Arrays of that size make the
cell about 215 to 226 um wide and 222 um tall in the floorplan estimate of
``inulay.bias.mismatch.layout_size_um``, beyond the 150 um width and height
rows. The larger units also slow the loop. With core units of 20/10 um and
mirror units of 10/10 um at mr = 5, no condition of the six settled within the
6 ms of the startup bench. The committed sizing keeps 3/6 um units, and
the mismatch row is given up until the start-up allows larger units. With
these units the estimate was 128 x 112 um (a lower bound, without the rings
around the stacks and the wiring between blocks).

With the DC re-arm in, the row was tried again at mr = 5. A 50/10 um unit is
wider than the 30 um that the arrays take, so it is drawn as four 25/10 um
units per branch, the same gate area as two 50/10 um units. The start-up's
units now stand in columns beside C1 and C2 in the estimate.

.. list-table:: Sigma/mean at tt, 27 C, seeds 1 to 30 (``python3 -m inulay.bias.mismatch RUNS --core W/L --mirror W/L --units N``)
   :header-rows: 1

   * - Core and mirror units
     - Iref without mismatch (nA)
     - Sigma/mean
     - Matched gate (um2)
     - Cell estimate (um)
   * - 3/6 um, 2 per branch (committed)
     - 3.455
     - 0.2377
     - 756
     - 128 x 124
   * - 20/10 um, 2 per branch
     - 3.375
     - 0.0718
     - 8,400
     - 192 x 180
   * - 25/10 um, 4 per branch
     - 3.361
     - 0.0454
     - 21,000
     - 257 x 242

The 25/10 um arrays meet 5%, though with 30 samples the 95% interval of sigma
reaches 0.061. The kit's hv models are fitted for W of 0.3 to 10 um (sg13g2_moshv_parm.lib),
and our units are one finger, so 20 and 25 um units lie outside that range. They cost 3.3 times the 150 x 150 um outline. The start-up does
not carry them either. The startup bench on both larger sizings (run through
``inulay.bias.sim.run_bench`` on the resized sizing at tt, 27 C; sf, -20 C,
3.63 V; ss, 85 C, 2.97 V and ss, -20 C, 3.3 V) gave no value at any of the
four conditions. At 20/10 um and tt the fast ramp overshoots 12 times and the
excess decays with about 1.7 ms, so the current is still 4% high at 6 ms.
The binding rows come first, so the committed sizing keeps 3/6 um units and
the mismatch row stays printed, with signoff's 30 samples after extraction.

Benches
-------

Each bench is an ngspice deck in ``benches/`` that instantiates nabias and
sinks IOUT into a 3/6 um hv NMOS diode (XLOAD), as a client's mirror would.
``python3 -m inulay.bias.measure BENCH`` runs as its post step and prints the
figures. Every run uses one ngspice thread, reltol of 1e-4, gmin and abstol
of 1e-15 (see The second redesign) and vntol of 0.1 uV. The transients set a
maximum step of 20 us, which gave the same settling times as 10 and 5 us
within 5 us at sf, -20 C and ss, 85 C (one-off runs of the startup and
brownout decks with the step edited). With the default vntol, runs at ff and
fs, -20 C, 2.97 V stopped with a timestep too small on the cascode node
xpm.a6 at either step, and which condition stopped changed with small
changes to the circuit; with vntol of 0.1 uV all 45 start-up conditions ran
(``signoff sim signoff/nabias.toml startup --schematic``), and so did a shunt
of 1e15 ohm on every node, which we did not keep because it adds a current
at the re-arm's femtoampere level. The DC figures
do not depend on that choice: with the header's reltol set to the default
1e-3, the tempco bench at tt gave 12.5702 against 12.5696 pA/K and the line
bench at ff, 85 C 0.9822 against 0.9826% (one run each of the committed
sizing, before gmin was set).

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
   * - final
     - a 1 ms ramp and 31 ms of transient, against the .op
     - error_pct of the output current at 31 ms, startup_node_mv, the highest
       of su, rel and arm at 31 ms
   * - static
     - as dc, with the drain currents (ide, which holds the junction and
       gate-induced drain leakage too) of M18, M1 and M21
     - startup_pct, their sum as a share of Iout, and startup_pa
   * - disturb
     - 24 ms of transient on two cells: one at the run's supply with a 300 mV
       dip of 1 us at 7 ms and a brown-out to 0.5 V from 13 to 18 ms with a
       10 us return; one at 2.97 V stepped to 3.63 V in 1 us at 7 ms
     - dip_ms, brownout_ms (from the return) and step_ms, each to 5% of the
       .op; the cell must carry its .op within 1% before each event
   * - collapse
     - 5 s of transient with steps of at most 1 ms: an hv NMOS switch holds
       node g alone at VSS from 6 to 7 ms on the settled cell, and the DC
       re-arm or, at ss, the charge left on x starts it again
     - restart_s from 6 ms; the run is refused unless the current fell
       below 10% of the .op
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
point that is far from the settled current (0.85 nA, or 155 to 166 nA, where
a settled transient gives 2.6 nA, in the design review's runs, R3). Every DC
figure is therefore reached by continuation: the first point
of a .dc temp sweep is solved at 27 C from a .nodeset of the main nodes, which
track the supply, and the sweep walks to the run's temperature in 1 C steps.
The post step then refuses a run whose log shows the transient-op fallback,
and it holds the last point of every continuation: a transient of 1 ms that
starts from the point, with pg, pc, nc, x, g and s held there until it starts,
must keep every current of the table within 1%. A false point is no
equilibrium and moves (a fallback at ss, -20 C went from 7.38 to 3.96 nA
within the hold), while the valid points of the run at 2e08085 moved at most
0.12%. The hold assumes nothing of the healthy cell's topology, so it also
reads the point of a broken circuit, such as the planted short of C1, which
runs at 6.75 uA. The hold replays the deck's alter lines, since its reset would
undo them. tempco holds both ends of its two sweeps, and the compliance bench
has no hold.

Extraction renumbers the transistors, so no deck names a device. The static
bench first runs ``python3 inulay/bias/measure.py probes``, which reads the
netlist of its own run and lists the drain current of every transistor of the
cell, and the post step picks the devices it needs by their nets: M18 is the
PMOS with drain arm, M1_1 and M21_1 the start-up's other drains. A device
that is not found, or found twice, stops the post step. Dummies (drain and
source on one net) are skipped.

The dc bench must also find the operating point of a circuit far from the
nominal one, such as the planted fault with M14 a third shorter, where Newton
iteration from the guess fails and ngspice falls back to a transient .op. It
therefore first runs a 5 ms start-up from 0 V at 27 C. Where node g settles
more than 0.2 V from its guess, the settled state becomes the guess. Over the
corners and the 30 mismatch samples g settles at most 0.14 V from the guess,
so every nominal result starts from the same guess as before, and with the
fault g settles 0.20 to 0.32 V away.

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

These figures come from ``signoff run signoff/nabias.toml -j 3`` on the
committed sizing, with the DC re-arm in, before the cell had a layout, so
every row was measured on the schematic. That run's commit was not recorded.
It lies between 13d6a63 (the DC re-arm) and ad213ab (the layout). Margins are
taken against the nearer limit. Today's figures, on the schematic and after
extraction, are under Schematic against extraction at the end.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin or status
   * - iref_nominal
     - 3.15 to 3.85 nA
     - 3.455 nA
     - tt
     - 0.30 nA (8.7%)
   * - ptat_slope
     - 7 to 13 pA/K
     - 12.58 pA/K
     - tt
     - 0.42 pA/K (3.2%)
   * - line_reg
     - at most 1%
     - 0.986%
     - ff, 85 C
     - 0.014 points (1.4%)
   * - supply_current
     - at most 40 nA
     - 34.90 nA
     - ff, 85 C, 3.63 V
     - 5.1 nA (13%)
   * - startup_fast
     - at most 3 ms
     - 3.03 ms
     - sf, -20 C, 3.63 V
     - missed at 1 of 45
   * - startup_slow
     - at most 3 ms
     - 3.19 ms, and 3.04 ms
     - sf, -20 C, 3.63 V, and ff, -20 C, 3.63 V
     - missed at 2 of 45
   * - noise
     - at most 1%
     - 0.221%
     - tt
     - 0.78 points
   * - startup_slow_brownout (ours)
     - at most 3 ms
     - 2.69 ms
     - sf, -20 C
     - 0.31 ms (10%)
   * - startup_final (ours)
     - at most 0.5%
     - 0.0015%
     - ss, -20 C
     - met
   * - startup_charge_left (ours)
     - at most 10 mV
     - 1.97 mV
     - ff, 85 C (node arm)
     - 8.0 mV
   * - startup_static (ours)
     - at most 1%
     - 0.916%
     - ff, 85 C, 3.63 V
     - 0.084 points (8%)
   * - disturb_dip (ours)
     - at most 3 ms
     - 0.0013 ms
     - ss, -20 C
     - the dip leaves the 5% band only while it lasts
   * - disturb_brownout (ours)
     - at most 3 ms
     - 2.92 ms
     - sf, -20 C
     - 0.085 ms (2.8%)
   * - disturb_step (ours)
     - at most 3 ms
     - 2.04 ms
     - ff, -20 C
     - 0.96 ms (32%)
   * - startup_rearm (ours, stretch)
     - prints the restart time
     - 0.013 s at ff, 85 C to 1.74 s at ss, 27 C, with g alone held
     - no restart within 5 s at ss and fs, -20 C. At ss, 27 C the time is
       a regrowth from the charge left on x, not the re-arm (see Start-up)
     - gates nothing
   * - mismatch (stretch)
     - at most 0.05
     - 0.238
     - tt, 30 samples
     - given up (see Mismatch and area)
   * - iref_range (stretch)
     - 2 to 5 nA
     - 2.617 nA at the low end
     - ss, -20 C
     - met

.. list-table:: Cap pairings outside the corners at -20 C, settling in ms after the fast and the slow ramp (``python3 -m inulay.bias.size --runs RUNS --startup-only``)
   :header-rows: 1

   * - Pairing
     - 2.97 V
     - 3.3 V
     - 3.63 V
   * - ss with wcs
     - 2.95 / 1.70
     - 2.99 / 2.83
     - 3.02 / 3.18
   * - fs with wcs
     - 2.80 / 1.66
     - 2.85 / 2.70
     - 2.90 / 3.04
   * - ff with bcs
     - 2.72 / 1.03
     - 2.77 / 1.73
     - 2.88 / 2.51
   * - sf with bcs
     - 2.88 / 1.03
     - 2.93 / 2.00
     - 2.97 / 2.71

The same run gives 3.19 ms as the worst of its 31 conditions, against the
2.5 ms aim. The start-up misses are all at -20 C and 3.63 V, where the kick overshoots
most (see The second redesign). Node arm is the one start-up node left above
a microvolt once settled: at ff, 85 C the leakage of M18 holds it at 2 mV
across M19. The static current is mostly that leakage (35 pA at ff, 85 C,
3.63 V, where ``python3 -m inulay.bias.leakage RUNS --vdd 3.63`` gives the same
device alone). The spec check took 818 s on six cores.

Sub-cells
---------

nabias_ncore and nabias_pmirror are drawn by ``inulay/primitives/array.py``
and pass DRC and LVS in ``signoff run signoff/nabias.toml``. Each unit is one
SG13_dev PCell instance with our own poly head and Metal1 pads, placed on a
0.5 um router grid. The core pair sits in two rows ``B A B`` that are each
other's mirror image, with a dummy at each row end, so M2 and M3 share their
centroid; the cascodes follow in a row ``A B B A``. The PMOS bank holds two
point-symmetric rows of 8 mirror units and two of 8 cascode units. One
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
     - 79.2 x 22.0
     - PG, PC, NC, G, OUT, VDD
   * - nabias_m14
     - 95.4 x 36.8
     - D, G, S, VSS
   * - nabias_m15
     - 118.4 x 58.4
     - D, G, S, VSS
   * - nabias_startup
     - 72.4 x 21.3
     - PC, SU, G, X, ARM, VSS
   * - nabias_m18
     - 17.7 x 9.5
     - ARM, VDD

The stacks M14 and M15 are drawn by the stack generator of
``inulay/primitives/stack.py``: each 3/10 um unit is a PCell of its own, in 8
rows of 8 (M14) and 10 rows of 10 (M15), and the chain is wired by the
router. M15 is tall enough to need p+ tie rows between its rows (LU.b); M14
keeps every unit within 16.6 um of its ring. They also pass DRC and LVS in ``signoff run
signoff/nabias.toml --only drc,lvs``. Every unit carries its own contacts,
because each is one PCell, and the kit's PCells draw a gate with a contacted
source and drain. Units in series on one active strip, with no contact
between two gates, would be shorter and carry less junction capacitance. We
have not drawn them, since they would be our own device rather than the kit's
PCell.

The stacks carry no dummy units at their row ends. A dummy gives the end unit
of a row the same poly neighbourhood as the units inside it, so that etch
leaves its gate length equal to theirs, and that matters only where the end
unit has a partner to match. The units of a stack are in series under one gate
and match nothing, and an end unit's etch changes only a small part of the
stack's total length. The 16 dummies of M14 and the 20 of M15 are therefore
left out. A stack also takes at most units / 2 rows, so every row holds two
units or more.

The start-up's NMOS devices form nabias_startup (ports PC, SU, G, X, ARM and
VSS): one row of the 3/3 um units (M1, M17 and M20) and three rows of the
3/10 um units (M16, M19 and M21), each stack's units side by side in the
order of the schematic. M18, the one PMOS of the start-up, sits in its own
n-well ring as nabias_m18 (ports ARM and VDD).

Whole cell
~~~~~~~~~~

``inulay/bias/layout.py`` builds every sub-cell into one layout and places
them in four rows from the bottom: M15; M14; the core beside the mirror bank;
the start-up beside M18. Each row sits 3 um above the one below, and cells
side by side keep 3 um between them. The two capacitors lie over the stacks
(C1 over M15, C2 over M14). Their plates are on Metal5 and TopMetal1, so they
take no room from the stacks' wiring, which stays on Metal1 to Metal3. Each
cap is moved from the centre of its stack to the nearest grid position where
both of its Metal3 pins, and the nodes around them, are free of the stack's
wires. The cell measures 131.1 x 148.3 um, as ``make build`` prints it.

The router then wires the sub-cells on Metal2 and Metal3, on the same 0.5 um
grid as inside them. Every wire of a sub-cell stays an obstacle for the other
nets, and a net may run through its own. Each sub-cell's Metal3 port and its
ring are terminals: VSS joins the four NMOS rings and the ends of the stacks,
VDD the two n-well rings and C1's bottom plate. A cap pin or one of the cell's
ports has a pad wider than a wire, so no net may use the nodes around it and
the route arrives through a Via2 at its centre. The ports VDD, VSS and IOUT
are Metal3 pads at the top edge, right of the start-up, and the nets pg, pc,
nc, g, x, s, su and arm are labelled in the top cell, so a bench can probe
them when the layout is faulted. The sub-cells lose their own labels in the
bias cell, since their port names (D, G, S) would otherwise join nets of
different cells.

The arrays keep their own matching, as above. The whole cell adds no matched
pair of its own. Its top-level nets are routed once each, without mirror
images, since no two sub-cells are placed as a symmetric pair.

Schematic against extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the layout in place, ``signoff run signoff/nabias.toml`` runs every
bench on the netlist that Magic extracts, with the wiring capacitance. The
table gives the worst figure of each row in ``signoff run
signoff/nabias.toml -j 4`` at 2e08085, beside the same benches on the
schematic in ``signoff sim signoff/nabias.toml BENCH --schematic -j 4`` at
the same commit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
   * - iref_nominal
     - 3.15 to 3.85 nA
     - 3.455 nA
     - 3.455 nA
   * - ptat_slope
     - 7 to 13 pA/K
     - 12.58 pA/K
     - 12.58 pA/K
   * - line_reg
     - 1%
     - 0.99% (ff, 85 C)
     - 0.67% (ff, 85 C)
   * - supply_current
     - 40 nA
     - 34.9 nA (ff)
     - 34.8 nA (ff)
   * - startup_fast
     - 3 ms
     - 3.03 ms (sf, -20 C, 3.63 V), 1 of 45 over
     - 3.16 ms (ss, -20 C, 3.63 V), 10 of 45 over
   * - startup_slow
     - 3 ms
     - 3.19 ms (sf, -20 C, 3.63 V), 2 of 45 over
     - 3.25 ms (sf, -20 C, 3.63 V), 4 of 45 over
   * - noise
     - 1%
     - 0.221%
     - 0.219%
   * - startup_slow_brownout
     - 3 ms
     - 2.69 ms (sf, -20 C)
     - 2.72 ms (sf, -20 C)
   * - startup_final
     - 0.5%
     - 0.0015% (ss, -20 C)
     - 0.015% (ss, -20 C)
   * - startup_charge_left
     - 10 mV
     - 1.97 mV (ff, 85 C)
     - 0.74 mV (ff, 85 C)
   * - startup_static
     - 1%
     - 0.92% (ff, 85 C, 3.63 V)
     - 0.40% (ff, 85 C, 3.63 V)
   * - disturb_dip
     - 3 ms
     - 0.0013 ms
     - 0.0018 ms
   * - disturb_brownout
     - 3 ms
     - 2.92 ms (sf, -20 C)
     - 3.03 ms (sf, -20 C), 2 of 15 over
   * - disturb_step
     - 3 ms
     - 2.04 ms (ff, -20 C)
     - 2.09 ms (ff, -20 C)
   * - iref_range (stretch)
     - 2 to 5 nA
     - 2.62 to 4.33 nA
     - 2.62 to 4.33 nA
   * - startup_rearm (stretch)
     - 3 ms
     - From 13 ms (ff, 85 C) with g alone held. None within 5 s at ss and fs, -20 C, and no value at tt, -20 C (the timestep at xpm.a6). At ss, 27 C a regrowth from x, not the re-arm
     - From 23 ms (ff, 85 C) with g alone held. None within 5 s at fs, -20 C. At ss, 27 C and -20 C a regrowth from x, not the re-arm
   * - width, height (stretch)
     - 150 um
     - \
     - 131.1 and 148.3 um

The restart times of startup_rearm come from the post logs of the collapse
bench. signoff prints the row as not measured, since a run without a value
fails.

The four cap pairings outside the corners (ss and fs with wcs, ff and sf
with bcs) were run after extraction once, at -20 C and 2.97 and 3.63 V, by
``signoff sim`` with the startup bench on a copy of the configuration that
adds them as corners (kept in build/, not in the repository), at 2e08085.
startup_fast misses at 5 of 8 (worst 3.18 ms at ss with wcs, 3.63 V) and
startup_slow at 2 of 8 (3.23 ms at ss with wcs and 3.09 ms at fs with wcs,
3.63 V).

The DC rows barely move. The start-up gets slower by about 5% at -20 C, which
takes startup_fast from one condition over 3 ms to ten. At ad213ab, with the
stacks' row-end dummies still drawn, we ran plain ngspice on copies of the
extracted netlist (not a project command), with the fast ramp at tt, -20 C,
3.63 V. Leaving out the wiring capacitance
took the settling from 3.02 to 2.86 ms. About half of that comes from the 1 pF of
wiring on node g and half from the 80 fF on pc, the line that M1 pulls down
(each left out alone gave 2.94 ms).

The leakage figures fall instead. The extracted transistors carry
pre_layout=0, and for the hv PMOS the kit's model then shortens the gate
overlap lov from 34.7 to 10.7 nm. The gate-induced drain leakage of M18, the
current that re-arms the start-up, follows it: 12.8 pA against 35.5 pA on the
schematic at ff, 85 C, 3.63 V, with the same channel current (1.6 pA). That
lowers startup_static, and it slows the DC re-arm. line_reg at ff, 85 C falls
too, which we have not traced.
After extraction the collapse bench, which holds g alone, sees the loop come
back within 5 s at every corner and temperature but fs, -20 C (startup_rearm,
a stretch row). At ss, 27 C and -20 C that is the regrowth from x described
under Start-up, so these times give no worst case of the re-arm. Which of the two overlap
values holds in silicon is a question for the kit's measurements, which we do
not have.

The mismatch stretch row reads 0.217 after extraction in the run above, and
0.238 on the schematic. Both are 30 samples, within the intervals of the
200-sample runs in Mismatch and area (about 0.20 in both views). The figure
after extraction moved from 0.182 when the stacks lost their row-end dummies,
since the draws of the kit's mismatch models follow the devices in the
netlist.

Implants and ties
~~~~~~~~~~~~~~~~~

The units are placed at a pitch rounded up to the router grid, so the gap
between the pSD of two PMOS units would be anything from 0 to 0.5 um and
break pSD.b (0.31 um) for most W and L. Each PMOS unit therefore draws its
pSD across its whole pitch, so the units of a row share one implant, and the
array fills the gaps between the rows of a block. NMOS units draw no implant,
since their N+ is the kit's default.

The ring alone keeps Activ within 20 um of a tie only while the array is low.
Once a row's Activ would lie more than 18 um from the ring (above or below it;
the sides are nearer), the array is placed again with a tie row between every
two rows: an n+ strip in the well of a PMOS array (LU.a) and a p+ strip on the
substrate of an NMOS array (LU.b). Each tie row runs from one side of the ring
to the other and joins it in Activ and Metal1. It costs 2.3 um of height per
row gap. With ties on both sides of every row, a unit of W up to about 36 um
would stay within 20 um, but the legal W stops at 10 um, the W for which the
kit's hv models are fitted. The kit's KLayout deck
checks LU.a and LU.b. Its LU.b flags an N+ Activ shape only when the shape
does not touch the p+ ties grown by 20 um, so a long strip with one end in
reach passes however far the other end lies. The rule asks that every part of
the N+ lies within reach, and ``inulay/checks/latchup.py`` measures that
after every build: the least growth of the p+ substrate ties that covers
every N+ Activ outside an n-well. The ties are grown by a disc, so N+ off a
tie's corner is judged by its true distance. A tie must carry a contact and
lie outside any gate and PWell.block. The reach is the kit's LU_b value.

The deck was run on such a strip and on two cells that it must flag, at
commit c328182 on 2026-12-26. ``python3 tests/test_latchup.py build/lu_strip``
wrote the three cells, each with one p+ tie at 0 to 1 um and a one-port
schematic. Two configurations of kind analog, kept in build/lu_strip and out
of the repository, held lu_strip alone and the other two, and were run by
``signoff run build/lu_strip/strip.toml --only drc -j 1`` and the same
command on ``control.toml``. The deck's log shows "Executing rule LU.b" in
both runs, and LU.b is the only rule that flagged anything.

.. list-table::
   :header-rows: 1

   * - Cell
     - N+ drawn
     - Deck's LU.b
     - Our check
   * - lu_strip
     - strip from 4 to 34 um of the tie
     - no violation
     - FAIL, 34.00 um
   * - lu_far
     - strip from 24 to 34 um of the tie
     - 1 violation
     - FAIL, 34.00 um
   * - lu_corner
     - 0.5 um box 20.5 to 21.2 um off the tie's corner, on the diagonal
     - 1 violation
     - FAIL, 21.22 um

The check at commit b0fb528, which grew the ties with square corners, passed
lu_corner at 15.00 um. ``tests/test_latchup.py`` holds the strip at that
length and at one just within reach, and the corner case just inside and just
past the reach.

Array cases
~~~~~~~~~~~

``tests/cases/arrays.toml`` holds 21 parameter sets of the two arrays: the
two failing cases of the review of the sizing study (T4 and T5), three more
from that review, the smallest and the largest legal sets, the committed
units, and our own spread over W, L, units and mr. ``make`` builds each as a
cell of its own (``array_NAME``), runs our centroid and LU.b checks on it, and
``signoff run signoff/primitives.toml`` runs DRC, LVS and extraction on all of
them. That configuration is written from the cases by ``python3 -m
inulay.cases``. In ``signoff run signoff/primitives.toml -j 2`` at 2e08085
every case passed DRC, LVS and extraction, and ``make check`` gave an LU.b
distance of at most 17.75 um (array_ncore_largest and array_ncore_wide). The
arrays carry only stretch rows of their area.

Random sets are drawn by ``python3 -m inulay.cases --draw SEED COUNT`` for a
review and are never a gate in CI.
