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
     - Sign-off drc of hv_inv_1, whose ThickGateOx ends at its outline; sign-off abutment;
       tests/generator.test gate-near-edge. The routed block's DRC comes in build step 5.
   * - R2
     - A full-width pSD band covers the ntap, and an ntap under the rail lies outside NWell.
     - high
     - pSD window over the ntap, ntap in the PMOS zone, ptap with its own pSD island. The tap
       is four sites wide (doc/template.md).
     - Sign-off drc of hv_tap, which runs the kit's latch-up rules. The substrate-contact fault
       comes with the first row cells in build step 2.
   * - R3
     - A pin on track 1 or 11 breaks M1.b and M1.e beside a rail.
     - medium
     - Pins use tracks 2 to 10; the generator refuses any other.
     - tests/generator.test pin-track-1, pin-track-11, and pin-track-2 and pin-track-10 just
       inside.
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
     - Not built yet (build step 8).
   * - R6
     - Tap cards read as two-terminal devices leave wells as nets of their own in MOS4 LVS.
     - medium
     - The reader delegate joins the two nets of each tap card.
     - Not built yet (build step 6).
   * - R7
     - Removing the tap's substrate contact with fails = lvs cannot fail.
     - medium
     - The fault fails drc by LU.b on row cells between patched taps, and a second entry runs
       the array LVS.
     - Not built yet (build steps 2 and 6).
   * - R8
     - One pass test for every constraint leaves removal and reset pulse width undefined.
     - high
     - A pass test per constraint.
     - Not built yet (build step 4).
   * - R9
     - 7 by 7 constraint tables bisected to 1 ps take an hour per corner.
     - high
     - 3 by 3 constraint tables, seeded bisection, a printed 15-minute budget.
     - Not built yet (build step 4).
   * - R10
     - A leakage hand check against the process specification's off-current cannot catch a
       factor of 2.
     - medium
     - The hand check uses the model's own off-current per um.
     - Not built yet (build step 4).
   * - R11
     - Without fill and a buffer the central cells cannot route.
     - medium
     - hv_fill_1, hv_fill_2 and hv_buf_2 are built with the first cells.
     - The fill cells are signed off now; hv_buf_2 comes in build step 2, the routed block in
       build step 5.

Second review of the plan
-------------------------

Two more cases were read from the plan and the specification.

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
     - Not built yet; the rule stands in signoff/pending until the characteriser and its test
       exist (build step 4).
