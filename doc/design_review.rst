=======================================
Design review findings of kudzu-sizer
=======================================

1 Findings of the first review
==============================

The plan's design review lists twelve findings, DR-1 to DR-12. Table 1 gives each
failing case in short, its severity, the fix the project carries, the test or run that
covers it, and its status. A finding is covered only when that test or run exists in
this repository and passes in CI.

.. list-table:: Table 1. First review
   :header-rows: 1
   :widths: 6 28 10 26 18 12

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - DR-1
     - NMOS pair VSB near 2.3 V and the servoed device's VDS of 50 mV fall outside a
       table grid of VSB 0 to 2 V and VDS from 0.1 V.
     - blocks
     - Grid of VSB 0 to 3.6 V and VDS from 25 mV.
     - Table lookups at VSB 2.2 V and VDS 50 mV, and a refused VSB of 3.7 V
       (``tests/tables.rs``); a sizer run at 3.6 V.
     - covered: the sizer models every candidate at 3.6 V
   * - DR-2
     - Widening a translinear stack device lowers the output current, so the planted
       class-AB fault would pass the current row.
     - blocks a fault
     - The fault widens the current source that feeds a stack by four.
     - ``oversized_class_ab_bias`` fault caught by the quiescent-current row.
     - covered: with the source four times as wide the supply current at tt,
       27 C, 3.3 V is 213, 332 and 449 uA at the three levels, and the fault is
       caught on the schematic item of the row
   * - DR-3
     - LVS cannot see the outer guard ring, since every tile ties its own substrate.
     - blocks a fault
     - Own check ``make check-guard-ring`` (KLayout Python on the block's GDS): one
       closed p-tap ring with li1, met1 and contacts, reaching the VSS pin through
       metal and no other pin, with every shape of the block in its opening.
     - ``tests/guard_ring.rs``: a one-grid gap, a ring on VDD, tile rings alone, a
       met1 shape outside and an implant 5 nm past its reach fail; a missing and a
       garbled GDS fail; the ring as drawn by the compiler (949.896 um2, 3,166.32 um
       of perimeter) reads back the same. The ``no_guard_ring`` fault fails the
       check in ``signoff run``.
     - covered
   * - DR-4
     - A fault whose target row is unmet cannot be caught, and a sizer that halves Cc
       inside its search sizes around the fault.
     - blocks CI
     - Fault rows stand in ``signoff/pending`` while their row is unmet; the patch halves
       Cc in the written sizing database.
     - ``signoff run`` ends OPEN with the fault rows listed.
     - covered: the patch halves both capacitors in ``sizer::run`` after the
       search, every fault builds with ``make``, and the two row faults aim at
       the rows' schematic items, which are met, so no fault row is pending
   * - DR-5
     - Cascoded Miller compensation with the simple pole model over-compensates, so the
       half-compensation fault is not caught.
     - blocks a fault
     - Plain Miller with nulling resistors and its pole model, 60 to 70 deg aimed for
       at ff, -40 C.
     - Schematic loop runs of the clean and half-compensation builds at 27 points.
     - covered: the clean build's least margin is 58.2 deg and the
       half-compensation build's 31.9 deg, with 48 of 81 values below 55 deg
       (schematic rows report)
   * - DR-6
     - UGB at ss, 125 C, 3.0 V with 100 uS of input gm is 2.7 to 2.9 MHz.
     - blocks a row
     - Input gm of 120 uS and the bias span of 0.81 to 1.27.
     - Sizer's worst-point UGB against a schematic loop run at that point
       (``tests/ugb_worst.rs``: 3.81 against 4.33 MHz with the PMOS pair alone,
       3.93 against 3.80 MHz with the NMOS pair alone).
     - covered; the plan's bias span assumed a res_xhigh_po temperature coefficient
       that ngspice does not apply (N-1)
   * - DR-7
     - A row-end dummy on the rail shorts a signal net to the rail, and one with only
       its outer diffusion tied is an extra device.
     - blocks LVS
     - Both diffusions of a row-end dummy are on the net it shares with the last active
       finger. Its gate is on that net too, not on the rail, because sign-off drops a
       dummy only when its gate, source and drain are one net. VGS is then 0, so it
       stays off. Dummy rows have every terminal on the rail.
     - LVS of the eight MOS tiles in ``signoff run``.
     - covered for every MOS tile, the cascode and output tiles included
   * - DR-8
     - Seven fingers a side in two rows, or a 1:3 mirror in one row, cannot be
       centred.
     - blocks matching
     - Each pair side has an even count, placed ABBA over BAAB. A ratio group's
       second half of rows is its first turned by 180 deg, and one odd count is
       allowed, its extra finger on the middle slot of an odd middle row. A ratio
       group with two or more odd counts is refused by name.
     - ``placement::tests`` places every even pair count to 200 a side and every
       group of two to four devices of 1 to 10 fingers with at most one odd, at
       every row count, and checks each centroid exactly; a seven-a-side case is
       shown off centre and two odd counts are refused. ``tests/views.rs`` does
       the same for the buffer's own groups and checks the drawn centroids.
     - covered in the compiler; open in the sizer, whose rounding does not yet keep
       a ratio group to one odd count (equal stacks or sources of an odd count
       would give two), so such a sizing stops ``make`` at the tiles
   * - DR-9
     - 900 ngspice processes for the tables take 13 minutes on 8 cores, and a fault
       copy would repeat them.
     - blocks CI time
     - One process per device, corner and temperature; tables depend only on the
       sweep deck and the kit.
     - CI stage times; table build timed on 8 and 2 cores (69 s and 187 s, tables
       report).
     - covered
   * - DR-10
     - On a 1 ms ramp the output settles before VDD reaches 90%, so a measure from
       either point voids the run.
     - blocks a row
     - Time from the 90% point to the last instant the error exceeds 10 mV, 0 when
       earlier, no figure when it never settles.
     - Start-up bench cases: a stand-in that settles with a known time constant
       (23.0 us), one that never settles (no figure), one that settles and
       leaves again (the last instant counts) and a fast one on the 1 ms ramp (0).
     - covered (``tests/bench_supply_startup_offset.rs``)
   * - DR-11
     - Ladder INL with r1 at the switch, and the 511/512 DNL with slow switches, use
       up the 0.5 LSB rows.
     - degrades margin
     - r1 toward the node, switch resistance below 0.2% of R.
     - inl_dnl and carry runs.
     - open until the ladder is built
   * - DR-12
     - The window in which both input pairs conduct is only 80 to 165 mV at ss,
       -40 C, 3.0 V.
     - degrades margin
     - Current-switch reference inside the window, checked by the sizer at every
       corner.
     - Swing and loop benches across the input range.
     - covered on the schematic: the sizer checks the window at every point, and
       the swing bench's worst edges are 0.019 V and 0.042 V

2 Findings of the second review
===============================

A second reading of the plan found three more cases, R-1 to R-3. Table 2 lists them
with the shortest run that shows each. The two study decks are behavioural, with
ideal elements, and are kept under ``doc/studies`` only to show the case.

.. list-table:: Table 2. Second review
   :header-rows: 1
   :widths: 6 30 26 26 12

   * - ID
     - Failing case
     - Rule for the part that covers it
     - Run that shows it
     - Status
   * - R-1
     - The start-up bench returns the load to VDD/2 with the input at VDD/2, so a
       buffer whose bias never starts still settles at once.
     - The start-up bench also runs with the load returned to VSS and to VDD, on both
       ramps, and prints every figure.
     - ``ngspice -b doc/studies/startup_dead_bias.sp``: with both output devices off
       the error after the 90% point is 0.3 mV with the load at VDD/2 and 1.5 V with
       the load at VSS or VDD (3.0 V, 1 ms ramp).
     - covered: ``benches/startup.sp`` returns the load to VDD/2, VSS and VDD on
       both ramps, and a stand-in whose bias never starts reads 0 only with the
       load at VDD/2
   * - R-2
     - With a complex output pole pair the loop gain can cross 0 dB, peak above it
       and reach -180 deg there, so the first crossing shows a good margin on an
       unstable loop.
     - pm_deg is the least margin over every 0 dB crossing, ugb_hz the first crossing,
       and the sweep reaches well past the output poles.
     - ``ngspice -b doc/studies/loop_peaking.sp`` (6.6 MHz integrator, 17 MHz pair at
       Q = 3): first crossing at 8.73 MHz with 76.9 deg, loop gain +1.3 dB where the
       phase is -180 deg, and a closed-loop step that grows 2.7e5 times in 5 us.
     - covered: ``benches/loop.sp`` takes the least margin over every crossing
       from 1 Hz to 1 GHz, and ``tests/loop_peaking.rs`` runs it on a peaking
       stand-in (first crossing at 8.73 MHz, least margin below 10 deg)
   * - R-3
     - The offset step between the input pairs adds to the DAC's INL, and no bench
       measures it: inl_dnl has no buffer, carry has no mismatch.
     - A buffered code sweep over the linear range with fixed-seed mismatch samples of
       the buffer reports its end-point INL against 0.5 LSB, beside the locked rows.
     - Not run: it needs the buffer and the ladder. By hand, a 2-sigma step of 2.8 mV
       adds about 0.44 LSB to the end-point INL.
     - open until the ladder is built (pending row ``dac_ladder:spec:inl``)

3 Findings of the sizing
========================

The sizing runs found four more cases, N-1 to N-4, listed in Table 3. Each was seen in
an ngspice run and is handled in the sizer or the netlist.

.. list-table:: Table 3. Findings of the sizing
   :header-rows: 1
   :widths: 6 34 34 14

   * - ID
     - Failing case
     - Fix
     - Status
   * - N-1
     - ngspice 45 applies no temperature coefficient to the kit's res_xhigh_po (the
       same 157.7 kohm at -40, 25 and 125 C for a 0.69 by 50 um body), so the
       reference current of the Vgs/R generator falls with VGS over temperature and
       the plan's bias span does not hold in simulation.
     - The sizer sizes for the worse of two resistor models, flat over temperature
       as the simulator has it and with the kit's body coefficient
       (``model::tests::kit_temperature_coefficient_meets_its_formula``).
     - covered in the sizer; sign-off still simulates the resistors flat
   * - N-2
     - The node between a Miller capacitor and its nulling resistor has no DC path.
       With zero junction areas, ngspice's operating point at several of the 27
       points settled with OUT above VDD and that node near 1e9 V, which voided the
       loop runs.
     - Every device carries its contacted diffusion's junctions, and two diodes clamp
       each such node to the rails. All 27 loop runs then converge. A lone
       operating point can still land on a false root with about 110 V across a
       nulling resistor, where the kit's voltage coefficient makes its resistance
       negative, so the supply and offset benches walk a DC sweep up from 0.3 V
       and the swing bench solves such a point again between its neighbours.
     - closed: the cascoded Miller compensation has no nulling resistor and no
       clamp diode, every supply and offset figure of the schematic run comes
       from a lone operating point, and the swing bench no longer solves points again
   * - N-3
     - The start-up sense device on the reference node left the start-up device on at
       ff, 125 C, 3.6 V, where the reference VGS is only 0.62 V; the mirror gate was
       pulled to 0.62 V and the buffer drew 2.2 mA.
     - The sense device's gate moved to the node one VGS higher.
     - covered by the loop runs at 27 points; the start-up bench is not built
   * - N-4
     - The buffer netlist gave each device ``m`` but not the kit's ``mult``, and the
       kit scales mismatch by ``mult`` alone, so every device had the mismatch of a
       single finger (offset sigma 5.77 mV over 40 samples).
     - The netlist writer sets ``mult`` equal to ``m``.
     - covered; the offset stretch row is reported with its figure

4 Review of the compensation change
===================================

The plan's third review (DR-13 to DR-16) followed the change to cascoded Miller
compensation. Table 4 gives each finding's status in this repository.

.. list-table:: Table 4. Review of the compensation change
   :header-rows: 1
   :widths: 6 34 34 14

   * - ID
     - Fix carried
     - Test or run
     - Status
   * - DR-13
     - Output devices and their class-AB loop devices share one length chosen from
       the grid (1 um in the sizing report's run); every branch is solved at each
       output level from the tables, under both resistor models, 10% under the row.
     - ``make check-prediction`` compares the predicted and simulated current at
       ff, -40 C, 3.6 V, output VDD - 0.3 V (169.7 against 169.3 uA); the
       schematic's worst current is 169.3 uA. The resistor temperature study on the
       schematic is not in this repository yet.
     - covered, but for the resistor study
   * - DR-14
     - The sizer models the loop gain of the network, so gain margin follows from
       gm_c, C_x and the capacitors. The PMOS-side capacitor is set from the
       rejection at 10 kHz with the device coupling beside it read back.
     - Loop and PSRR benches at 27 points, on the schematic and after extraction
       (least gain margin 5.5 and 5.4 dB, least psrr_10k 64.4 and 62.7 dB). In
       the top cell fp2 runs on a local met3 track among its four tiles, out of
       the channel: 90.5 fF of wiring, 9.8 fF of it between tiles (report
       "Class-AB buffer: rows after extraction").
     - covered for the layout; the phase margin after extraction is open (N-15)
   * - DR-15
     - Each output device's loop devices are sized for a loop VGS sigma under 2 mV
       (1.89 mV for both loops, the lower stack and output devices weighted by the
       upper devices' body factor), the sizer's margin covers 3 sigma of that on
       the output current, and the project's configuration adds a current row over
       40 mismatch samples at tt and ff.
     - ``quiescent_current_mismatch``: greatest 197.9 uA at ff. A fixed-seed run of
       both loops alone at their operating currents gave 1.99 mV (PMOS) and
       1.89 mV (NMOS) over 200 samples. The common ratio array of each output
       device is not drawn yet.
     - covered on the schematic; the tile is open
   * - DR-16
     - The sizer takes the phase margin as the least over every 0 dB crossing of the
       network's loop gain.
     - half_compensation on the phase-margin row (least 20.2 deg); the model's
       margin at ff, -40 C, 3.0 V against ngspice (``tests/ugb_worst.rs``).
     - covered

5 Findings of the second sizing
===============================

The sizing with cascoded Miller compensation found five more cases, N-5 to N-9, in
Table 5. Each was seen in an ngspice run.

.. list-table:: Table 5. Findings of the second sizing
   :header-rows: 1
   :widths: 6 34 34 14

   * - ID
     - Failing case
     - Fix
     - Status
   * - N-5
     - A linear blend of the table's current across VSB and VGS grid points is far
       off in weak inversion: 8.44 uA where ngspice gives 4.54 uA for the NMOS
       input pair (L = 2 um, VSB 0.64 V), so the model's UGB at VDD/2 ran 9% low.
     - The current is interpolated in its logarithm and the conductances as shares
       of it, and across VSB each neighbour is read at the same overdrive.
     - covered (``tables::tests::weak_inversion_follows_the_exponential_between_grid_points``;
       model against ngspice in the sizing report)
   * - N-6
     - The table's cgg and cgd are ngspice's intrinsic values without overlap, and
       the model without overlap and junctions put the phase margin at VDD/2 some
       15 deg above ngspice.
     - Overlap from the kit's cgdo and cgdl, junctions from an operating point at
       zero bias, the input gates' capacitance put back on OUT in the loop gain,
       and 3 deg asked beyond the row for what remains (2.4 to 4.0 deg).
     - covered (``tests/ugb_worst.rs``)
   * - N-7
     - With output devices at 1 um the phase margin at VDD/2 on the fast corners is
       set by the output pole (gm of both idle output devices over the 20 pF load)
       against a UGB 3.2 times that of the slowest corner. The first plan's tail
       (gm_in 120 uS) and output current (45 uA) left 50 deg or less in the model
       at 180 uA of supply.
     - A smaller tail (gm_in 110 uS at tt) with smaller capacitors, an output
       current of 51 uA at tt, 27 C, 3.3 V, a floating current source narrower than the
       class-AB devices, and each finger's junction at its share of the shared
       diffusion.
     - covered: least margin 56.6 deg on the schematic, 1.6 deg above the row
   * - N-8
     - The class-AB loops' sigma from Pelgrom coefficients alone (1.87 and
       1.85 mV for the first cascoded sizing) fell short of a fixed-seed run of the
       loops (2.12 and 2.11 mV over 1000 samples): the upper stack device and the
       class-AB device have their bodies on the rail, so the threshold error of
       the device below also moves their VGS.
     - The sizer weights the lower devices by one plus the body factor gmb/gm of
       the upper ones and sizes the loops to that figure.
     - covered: 1.89 mV in the sizer against 1.99 and 1.89 mV simulated
   * - N-9
     - Over mismatch the supply current spreads by a sigma of about 10 uA at ff,
       -40 C, 3.6 V, some four times what the loops alone give. The likely cause,
       found by reasoning and not run apart, is that the bias mirrors are fed from
       single reference fingers of 12 um2, whose error moves every mirrored branch
       together, while the stack current enters the output current squared. The
       sizer's margin covers the loops only.
     - Not fixed. The mismatch row holds it (greatest 197.9 uA), with 2.1 uA to
       spare.
     - open: a larger reference and bias diode, and a model of that mismatch in the
       sizer's margin, are not built


6 Findings of the tile layout
=============================

Drawing every device of the buffer in a tile found the cases in Table 6. Each was
seen in a sign-off run, an extraction or the compiler's own tests.

.. list-table:: Table 6. Findings of the tile layout
   :header-rows: 1
   :widths: 6 34 34 14

   * - ID
     - Failing case
     - Fix
     - Status
   * - N-10
     - An NMOS tile butted against a PMOS tile leaves 0.40 um from the P+ tap ring
       to the HV n-well, where hvdifftap.20 asks 0.43 um. Neither DRC deck of
       sign-off checks that rule: Magic uses the thin-oxide 0.13 um and the KLayout
       deck has no such rule, so a butted column passed sign-off DRC.
     - The column keeps the rule between stacked tiles, and the project's own rule
       check (``own_rules``) holds the HV n-well 0.43 um off P+ taps and N+
       diffusion, with cases at the limit and 5 nm past it.
     - covered
   * - N-11
     - The two cascode bias diodes (mpcb, mncb, L = 0.8 um) as arrays of their own
       in the bias tile left most of its 15,044 um2 empty, because the column is as
       wide as its widest array.
     - Each diode sits in the cascode tile it biases, one odd count in a ratio
       group, so it also matches the cascodes' VGS. The bias tile is 10,379 um2.
     - covered
   * - N-12
     - The bias mirrors feed single fingers (mpb1, mpn, mpcn, mncp, mn8, ms1 and
       the nine-finger mpsn and mnsp), and no placement can centre several odd
       counts. In the loose arrays they sit up to four slots off centre.
     - The reference diodes (mpb2, mnr) take the centres and every even count is
       centred exactly. A bias with two fingers for every unit, which would centre
       all, was not built, because the unit's doubled gate and drain area lands on
       the summing-stage nodes (DR-14).
     - open: ``miss:dac_buffer:bias_centroids``; the supply-current mismatch row
       (N-9) holds the effect
   * - N-13
     - In output_pmos the output gate net na runs beside OUT for the length of the
       array: about 200 fF of wiring on na, 54.5 fF of it to OUT, across the output
       device from gate to drain. The sizer's model has no such term.
     - Not fixed in the tile. After extraction na carries 304.7 fF, 56.8 fF of it
       to OUT; removing it alone moves the least phase margin by 0.3 deg.
     - judged after extraction (N-15)
   * - N-14
     - Magic's extraction of a MIM puts the met4-to-met3 overlap under each top
       plate in parallel with the device (17.9 fF on ccp, 106.7 fF on ccn), and
       the sizer's plate leaves out the model's perimeter term (2.4% on ccp,
       0.9% on ccn).
     - Not fixed: the rows after extraction see about 5% more Miller capacitance
       than the kit's model for the drawn plates.
     - open until the rows after extraction
   * - N-15
     - After extraction the least phase margin is 49.9 deg at ff, -40 C, 3.0 V with
       the output at VDD/2 (row 55 deg; 56.5 deg on the schematic). Without any
       wiring the extracted netlist keeps 53.1 deg (junctions of the row-end
       dummies and edge fingers, the MIM over-count); the 237 fF of wiring on the
       output NMOS gate nb costs 5.8 deg, most of it in the output tiles' shared
       tracks. The sizer models no wiring and asks only 3 deg beyond the row.
     - Not fixed. Sizing for back-annotated wiring, and fewer tracks for the
       output gates in the output tiles, are the fixes.
     - open: ``dac_buffer:spec:phase_margin`` in ``signoff/pending``
   * - N-16
     - Through 50 kohm in series with INP (the ladder's output resistance) the
       extracted buffer misses psrr_10k and ugb at ss, 125 C, 3.0 V.
     - None in the circuit.
     - documented in README section 3
