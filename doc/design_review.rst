Design review
=============

The plan was read against the specification for ordinary operation, for limits, errors and mode
changes, and for budgets. Each finding below names the case that fails, what was done, and the
test or run that shows it, or the build step that will bring that test.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1
     - Thick gates 0.30 um from the outline fail TGO.c at a row's end in the block.
     - high
     - Zones at y = 0.34 to 1.40 and 2.64 to 4.70 um; the generator refuses a gate nearer than
       0.34 um to the outline.
     - Sign-off drc of every drawn row cell, whose ThickGateOx ends at its outline; sign-off
       abutment of every pair and flip; tests/generator.test gate-near-edge; the DRC of sign-off's
       routed check on the block, whose rows end at taps and cells alike, with no violation.
   * - R2
     - A full-width pSD band covers the ntap, and an ntap under the rail lies outside NWell.
     - high
     - pSD window over the ntap, ntap in the PMOS zone, ptap with its own pSD island. The tap
       is four sites wide (doc/template.md).
     - Sign-off drc of hv_tap and of every row cell placed between taps, which runs the kit's
       latch-up rules; the fault tap_substrate_contact_removed, whose patched tap fails LU.b on
       the six logic cells.
   * - R3
     - A pin on track 1 or 11 breaks M1.b and M1.e beside a rail.
     - medium
     - Pins use tracks 2 to 10; the generator refuses any other.
     - tests/generator.test pin-track-1, pin-track-11, route-track-1 and route-track-11, with
       pin-track-2 and pin-track-10 just inside.
   * - R4
     - Generators that write into lef/ make the rebuilt check compare a file with itself.
     - high
     - Every generator writes into build/; make views copies; lef/ and build/lef are a
       rebuilt pair.
     - The fault stale_committed_lef in signoff/zeox.toml, which sign-off runs in every run.
   * - R5
     - Datasheets built from sign-off's report cannot exist on a clean clone.
     - medium
     - Datasheets read only the Liberty, LEF and CDL.
     - make datasheets, which make runs before any sign-off run in .ci/run on a clean clone, and
       sign-off's rebuilt check, which pairs doc/datasheets with build/datasheets.
       tests/datasheet.test no-liberty-cell and no-lef refuse a cell without its Liberty or LEF,
       and inv-size and inv-capacitance hold a page to the LEF's SIZE and the Liberty's pin
       capacitance.
   * - R6
     - Tap cards read as two-terminal devices leave wells as nets of their own in MOS4 LVS.
     - medium
     - The reader delegate joins the two nets of each tap card.
     - tests/lvs.test: reader-array reads well ties named before the PMOS bodies on their
       nets and shows those bodies on VDD in four terminals, and clean-array matches the
       tap-flanked array with 48 NMOS bodies on VSS and 48 PMOS bodies on VDD.
   * - R7
     - Removing the tap's substrate contact with fails = lvs cannot fail.
     - medium
     - The fault fails drc by LU.b on row cells between patched taps, and a second entry runs
       the array LVS.
     - The drc entry tap_substrate_contact_removed in signoff/zeox.toml, which sign-off's
       faults check counts as caught by LU.b on hv_aoi21_1 between the patched taps. That check
       once missed a drc item that is renamed when it fails, and an entry running sign-off's
       drc on the patched copy stood in until the check caught this one. The entry tap_substrate_contact_lvs
       runs make lvs-array in the patched copy, and sign-off's faults check counts it as
       caught by the tie count of every tap. tests/lvs.test shows the same fault with the
       ptap1 card removed too (tap-fault-card-removed), where the NMOS bodies on a floating
       substrate fail the comparison.
   * - R8
     - One pass test for every constraint leaves removal and reset pulse width undefined.
     - high
     - Each constraint has a pass test of its own.
     - tests/flop.test constraint-edge-setup, constraint-edge-hold, constraint-edge-recovery,
       constraint-edge-removal, constraint-edge-clock-pulse and constraint-edge-reset-pulse.
       Each simulates one grid point at the typical corner at the found value plus 2 ps, where
       the constraint must pass its own test, and at the found value less 2 ps, where it must
       fail.
   * - R9
     - 7 by 7 constraint tables bisected to 1 ps take an hour per corner.
     - high
     - 3 by 3 constraint tables and a bisection seeded from the neighbouring point, with a
       budget of 15 minutes.
     - The 3 by 3 constraint tables of the built Liberty, and the characterisation time of both
       corners, which make prints as "characterisation took N s" and CI shows, against the
       budget of 15 minutes.
   * - R10
     - A leakage hand check against the process specification's off-current cannot catch a
       factor of 2.
     - medium
     - The hand check uses the model's own off-current per um, and a run with gmin and abstol
       tightened shows that the simulator's defaults do not set the figure.
     - tests/leakage_hand.test hand-check, which predicts hv_inv_1's two states and hv_nand2_1's
       A&B from a DC sweep of one device of each kind within 1.4 times, and its swapped case
       hand-check-swapped, which must fall outside. tests/leakage_hand.test gmin, with each of
       hv_nand2_1's states within 1 % at gmin=1e-15 and abstol=1e-16.
   * - R11
     - Without fill and a buffer the central cells cannot route.
     - medium
     - hv_fill_1, hv_fill_2 and hv_buf_2 are built with the first cells.
     - hv_fill_1, hv_fill_2 and hv_buf_2 pass drc, abutment, lvs, pex, lef and original, and
       sign-off's routed check passes its uses, DRC and LVS items on the block, which holds 26
       hv_buf_2 and 686 fill cells.

Second review of the plan
-------------------------

Later readings of the plan and of the work items filed after it added these cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - S1
     - Every device at 0.45 um, below the 0.6 um (NMOS) and 0.5 um (PMOS) from which the process
       specification rates 3.3 V operation; DRC and the corner models would pass it.
     - high
     - NMOS at 0.60 um and PMOS at 0.50 um before any cell is drawn; the generator refuses a
       shorter device.
     - tests/generator.test nmos-short; sign-off lvs of hv_inv_1 against its CDL.
   * - S2
     - A constraint bisected inside a 32 ps bracket that does not hold the limit returns the
       bracket's edge, so Liberty states a setup time the flip-flop misses.
     - high
     - Simulate both ends first and widen the bracket until one passes and one fails; stop with
       an error if none is found.
     - tests/search.test bracket-inside, bracket-outside and bracket-never. In bracket-outside
       the limit lies 100 ps outside the first 32 ps bracket and is still found to 1 ps. In
       bracket-never a pass function that never passes must stop the search with an error that
       names the constraint and the grid point.
   * - S3
     - Magic extracts no well junction, so the tap's VDD-to-VSS bench reads 0 pA whatever its
       wells leak.
     - medium
     - The tap and fill rows claim only an added device or a short; the block's standby-leakage
       report adds the well junctions from the kit's diode models.
     - The tap_leakage row of signoff/zeox.toml and doc/template.md, "Tap and fill cells", say
       so. make standby prints the NWell junction of the routed block as a line of its own
       (doc/block.md, "Standby leakage").
   * - S4
     - ngspice knows the kit's devices only as subcircuits, so a bench that includes the CDL's
       M cards stops with "could not find a valid modelname".
     - medium
     - make writes a copy of the CDL with X instances for benches; the CDL keeps its M cards.
     - tests/function.test copy-cards, copy-fingers-current (m = 2 carries twice the current of
       m = 1) and function-schematic, which runs the flip-flop's bench on the copy.
   * - S5
     - The wrong-rail array case run in cell mode, which drops every body, can never fail.
     - medium
     - make lvs-array REF=FILE compares the array with a netlist of one's own in four
       terminals.
     - tests/lvs.test wrong-rail-array, which runs make lvs-array REF=FILE on an array netlist
       whose hv_inv_1 has its NMOS body on VDD (tests/cases/lvs/hv_inv_1_body_on_vdd.cdl) and
       fails at B in both hv_inv_1 places. In cell mode the same body is dropped and passes
       (wrong-rail-cell).
   * - S6
     - Once a Liberty exists, sign-off judges every listed cell in it, so cells not yet
       characterised fail as absent.
     - medium
     - Rows of signoff/pending cover the liberty items of each cell not in the Liberty, and no
       row covers the whole run.
     - The zeox:liberty:CELL/* rows of signoff/pending, one for each undrawn cell, as there was
       one for the flip-flop until it was characterised. Each covers the cell's CELL/CORNER/run items while it has no Verilog or no
       schematic and its CELL/CORNER/present items once it has, and sign-off still runs and
       prints them.
   * - S7
     - A cell description inside the layout plan stops the build, since the plan runs in a safe
       interpreter with layout commands only.
     - medium
     - Each cell's pins, functions, arcs and leakage states go in a description of their own,
       cells/NAME.char, which the characteriser reads in a safe interpreter.
     - tests/char.test describe-aoi21, which reads hv_aoi21_1's description, and
       describe-unknown-command, in which a command that descriptions do not have is refused.
   * - S8
     - CI runs with an empty HOME, so an ngspice run that relies on a user's spiceinit loads no
       PSP model.
     - medium
     - The project's own spiceinit, with paths from $PDK_ROOT, copied as .spiceinit into each
       run folder under build/.
     - tests/function.test under .ci/run, which sets an empty HOME; runner-nokit.
   * - S9
     - A tie or gate whose output reaches no port is deleted by the flow's eliminate_dead_logic
       at floorplan, and a Yosys keep never reaches the database, so the block loses the cells
       added for sign-off's routed check while a test of the synthesis netlist still passes.
     - high
     - block/keep_cells.tcl sets set_dont_touch on the hand-placed cells from the
       PRE_FLOORPLAN_TCL hook, after connecting their supplies, and the cell list reads the
       routed netlist and the final DEF.
     - tests/block.test cells-routed and cells-kept, with its missing-cell cases cells-missing and
       cells-fill-missing; the uses items of sign-off's routed check.
   * - S10
     - The ties' supply current is a few 1e-18 A of either sign, so the Liberty holds 0, and a
       rule that fails any figure at or below zero fails make leakage on a clean build. Sign-off
       then counts neither leakage fault, since a command fault needs the command to pass on a
       clean copy.
     - high
     - A cell with no input is held to a Liberty figure of 0 and a simulated figure below the
       characteriser's floor of 1e-4 pW. Tap and fill cells carry no states, and every other
       cell takes the 3 % ratio.
     - tests/leakage_check.test tie-above-floor and tie-below-floor, tap-state, and both leakage
       faults counted as caught by sign-off's faults check.
   * - S11
     - tapcell -distance 36 places a checkerboard whose interior rows hold taps about 71 um
       apart, and without -endcap_master a row starts without a tap, where LU.a and LU.b allow
       20 um.
     - high
     - tapcell -distance 18 with hv_tap as tap and end cap (block/platform/tapcell.tcl).
     - tests/block.test taps-36p00, taps-36p48, taps-no-end and taps-routed, in which every row
       of the final DEF starts and ends with a tap and the widest gap is 34.56 um; the DRC of
       sign-off's routed check.
   * - S12
     - hv_nand2_1's A&B has both PMOS off in parallel (1.248 pW, twice the inverter's PMOS
       state), so a prediction from one NMOS misses by about 20 times, and the real stack state
       !A&!B lies 2.8 times below one device.
     - medium
     - A&B is predicted from two PMOS widths, and !A&!B is only shown below one NMOS.
     - tests/leakage_hand.test hand-check and hand-check-swapped, and stack-below-one-device,
       which prints !A&!B 2.76 times below one NMOS.
   * - S13
     - Icarus Verilog 12 and 13 warn "Timing checks are not supported" and capture a D change
       0.1 ns before the clock edge against a setup of 0.5 ns, so a bench that expects x can
       never pass.
     - medium
     - The Icarus bench checks function only. A test compares the model's timing-check limits
       with the Liberty, and the README says that the checks are not simulated.
     - tests/verilog_flop.test limits-agree, which compares the model's $setuphold, $recrem and
       $width limits with the Liberty at the reference point, and its wrong-limit case
       limits-wrong, which must fail.
   * - S14
     - The first budget table summed to 53 minutes before the block's 10, the leakage check's 2
       and the LVS runs, about 62 in all, past the specification's 60.
     - medium
     - A table of 56 minutes with each stage's share. The leakage check never remakes the
       Liberty, so each leakage fault costs one make leakage.
     - The times that CI prints: "characterisation took N s", "signoff run took N s", "make
       lvs took N s" and "make leakage took N s", and the run's total.
   * - S15
     - The routed counter held in reset sums to about 100 pW at typ, and the largest change any
       one instance can make by taking another of its states is 1.2 pW (the hand-placed
       hv_nand2_1 from A&B to !A&!B), so a 3 % test on the total passes with any single
       instance in the wrong state.
     - high
     - The ngspice operating point of the whole block gives every instance a VDD source of its
       own, and each instance must agree with the report within 3 %, as must the total.
     - tests/standby.test spice-inverted, in which the report with that hv_nand2_1 inverted
       keeps its total within 3 % (ratio 0.988) and fails on the instance alone; make standby
       runs the comparison on the clean report.
   * - S16
     - One 49-point arc bench at slow with one thread takes about 4.1 s per device, so one
       session per corner with the four core cells added (hv_mux2_1 alone about 295 s for its
       arcs) runs about 970 s against the 900 s budget, with six of eight cores idle.
     - high
     - The characteriser runs its benches as units on a pool of ngspice sessions, as many as
       nproc by default (make lib JOBS=N), longest unit first, and writes the measurements in a
       fixed order. The budget holds for this machine's 8 cores, and .ci/run prints nproc beside
       the time.
     - "make lib took N s with nproc M" in CI's output, the run times at the default and at
       JOBS=2 in doc/characterisation.md, and tests/pool.test pool-identical, which
       characterises hv_inv_1, hv_nand2_1 and hv_tielo on one and on three sessions and
       compares the Liberty files byte for byte.
   * - S17
     - hv_dfrbp_1's model with RESET_B on hv_tiehi and CLK on hv_tielo prints Q=x in Icarus,
       so the standby report finds no state for it, and silicon would power up either way.
     - high
     - A hand-placed flop takes rst_n on its RESET_B. The standby bench stops on any x or z and
       names the instance and pin.
     - tests/standby.test unreset-flop, which adds such a flop to a copy of the routed netlist
       and must stop with "untied_flop (hv_dfrbp_1) pin Q is x", and output-x and output-z on
       the bench's output. The standby report of the block with the hand-placed hv_dfrbp_2
       (doc/block.md, Standby leakage, from commit 9037df1) finds that flop in
       !D&!CLK&!RESET_B&!Q in reset and in !D&!CLK&RESET_B&!Q in every other hold.
   * - S18
     - A test of the NWell's area and perimeter alone passes a junction current taken from
       the diode model with the perimeter counted twice or in a wrong unit.
     - medium
     - A test computes the junction line for a known rectangle by hand from the model's
       parameters at both corners, within 10 %.
     - tests/well_junction.test line-hand, in which the line of a 10 by 4 um rectangle agrees
       with the hand figure within 0.03 % at both corners, and line-hand-resolves, in which a
       perimeter counted twice moves it by 24 % at typ and 79 % at slow.

The flip-flop's device sizes
----------------------------

The flip-flop's devices inside the cell are narrower than drive 1 (doc/dfrbp_layout.md, "Device
sizes"), which the architecture's device table does not provide for. A reader with no part in
the design simulated the extracted cell at both corners and at five more (ff, sf and fs at
-40 C and 3.3 V, sf and fs at 125 C and 3.0 V) with CLK ramps up to 4 ns, 50 fF loads, holds of
10 us, resets near both clock edges and power-up. It found no functional fault, and these cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - T1
     - Q_N was Q inverted, so the delay from CLK to Q_N rose with the load on Q: at typ with
       5 fF on Q_N, 789, 882 and 1152 ps for 0, 10 and 50 fF on Q, beyond the 5 % that the
       Liberty must hold.
     - medium
     - Q_N is dn inverted, and the slave inverter that drives dn is at drive 1.
     - The same cases on the extraction of the commit that made the change: 895, 883 and
       880 ps at typ, 1385, 1366 and 1362 ps at slow. That run is not part of CI.
   * - T2
     - D's capacitance is about eleven times larger while CLK is low (13.9 fF at typ, through
       the open transmission gate) than while it is high (1.2 fF).
     - low
     - The characteriser measures D with CLK low.
     - tests/flop.test d-capacitance-clock-low, in which D's capacitance with CLK low must be at
       least five times that with CLK high at the same corner.
   * - T3
     - The narrow devices departed from the architecture with no entry here.
     - low
     - This section, and doc/dfrbp_layout.md, which states the departure.
     - This document.

Found while building the second ring
------------------------------------

These faults were found while the second ring was built and routed, by the flow, the standby
comparison and the block's tests, not by a reader of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - U1
     - With hv_dfrbp_2 dont_touch and its RESET_B on rst_n, global placement stops with
       RSZ-3006, since the resizer cannot buffer a net with a dont_touch load.
     - high
     - block/release_cells.tcl takes dont_touch off the flop after floorplan, once
       eliminate_dead_logic has run.
     - make block on 9037df1, and tests/block.test cells-kept, which finds all thirteen
       hand-placed cells in the routed netlist.
   * - U2
     - The standby comparison charged the current that a high output delivers to the inputs
       it drives to the driving cell, whose Liberty figure has the output open. An
       hv_nand3_1 in !A&!B&!C then read 3.4 % high in the block of 9037df1.
     - medium
     - Each output reaches its net through a source of 0 V, and a high output's current is
       taken off its cell's supply. An output between 10 % and 90 % of VDD stops the run.
     - tests/standby.test spice-loaded-output, a second simulation in which the corrected
       figure of an hv_nand3_1 driving four flops' D is within 0.5 % of its figure with the
       output open and the uncorrected one above twice it, and powers-outputs,
       powers-high-limit and powers-low-limit.
   * - U3
     - block/sta.tcl printed the highest clock's period rounded to 0.01 ns, and 6.36 ns,
       rounded down, missed the slow corner by 2 ps.
     - low
     - The period is rounded up to the bisection's resolution.
     - tests/block.test period-found, which failed on the period printed before the fix and
       now meets the printed period and misses 0.02 ns below it.

Found while adding the fast corner
----------------------------------

The reader of build step 11 found no fault in it. Sign-off's report in the CI run of commit
1d5667a gives fast_3p60V_m40C items for every logic cell in its logic, liberty and arcs checks,
and all of them pass. The faults below were found while the fast corner was characterised and
signed off, by sign-off's arcs check at fast, by the leakage runs and by the comparison of
OpenSTA's power with ngspice.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - V1
     - Q and Q_N each carried the whole internal energy of a clock or reset edge, so OpenSTA,
       which adds both, counted the flops' internal energy twice in the block's power. Sign-off's
       energy items of Q and Q_N passed with the whole energy and with half, so they cannot
       tell the two apart.
     - medium
     - Each output carries half of the edge's energy, less the CV² of the output that rises.
     - tests/flop_power.test typical-within, and whole-energy-fails, in which a copy with the
       output tables doubled back fails for both flops.
   * - V2
     - A flop window's static current was read at one point, where the trapezoidal rule rings:
       3.1 uA at fast with 20 ps steps. D's energy came out at 208.1 fJ against sign-off's 138.3
       fJ, past its factor of 1.35, for both flops.
     - medium
     - A flop window's static current is the mean over its last 0.5 ns, and a combinational
       window's is the leakage unit's current in the state after its edge.
     - sign-off's arcs items hv_dfrbp_1/fast_3p60V_m40C/energy/D and hv_dfrbp_2's.
   * - V3
     - With 20 ps steps the clock-to-Q benches read Q_N of hv_dfrbp_1 rising in 53.5 ps at
       200 ps and 5 fF at fast, against 50.8 ps in sign-off's simulation, and Q of hv_dfrbp_2
       falling 5.8 % long.
     - low
     - The clock-to-Q benches take 10 ps steps.
     - sign-off's arcs items hv_dfrbp_1/fast_3p60V_m40C/slew/CLK-Q_N/rise and
       hv_dfrbp_2/fast_3p60V_m40C/slew/CLK-Q/fall.
   * - V4
     - CLK's internal power had one ``when``, with D and Q low, which OpenSTA weights by a
       probability of 0.25. OpenSTA's power of one flop clocked at 10 MHz came out 15 % below
       ngspice's, on the limit, and a clock fall costs its energy whatever D and Q are.
     - low
     - CLK is also pulsed with D and Q high, and its second group carries that state's ``when``.
     - tests/flop_power.test typical-within.
   * - V5
     - When source stepping fails, ngspice finds the operating point by a transient run and
       reports success. With abstol at 1e-16 and the Sparse solver, hv_nand3_1's states at fast
       came out at 47 pA for 1.6 fA, and the runs gave no error.
     - medium
     - The characteriser and the leakage check stop on "source stepping failed" in a log.
     - tests/char.test values-no-operating-point, and tests/leakage_hand.test
       gmin-fast-no-convergence.
   * - V6
     - The seventeen cells at three corners took 913 s on 8 sessions, past the budget of 15
       minutes.
     - medium
     - The arc benches end at 15 ns instead of 21 ns, with 7 ns windows, and ngspice uses KLU.
     - CI's "make lib took N s with nproc 8" line; doc/characterisation.md, "Run time".
   * - V7
     - Clear benches at 20 ps read preset transitions 7 ps long at fast; setup of D falling,
       captured 1 ns after its pulse, read 8 ps short at slow.
     - medium
     - 5 ps clear steps; capture where the reference's is.
     - tests/flop_resimulation.test.

