Design review: second round
===========================

A second reading of the plan and the specification, with nothing simulated, found the three cases below.
Each held for the plan as it then stood. The table gives the failing case, its severity, the fix (or the reason
for none) and the test or run that covers it. The first round's thirteen findings, with their tests and
results, are in review.md.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The binding rows hold on the extracted core, but every bench runs the schematic core. If the layout
       brings C_out from 0.5 pF to 2 pF, tau grows to 8-17 us and a 32 us hold lasts only 2-3 tau, so the
       search can take wrong bits. Magic's netlist also renumbers devices, maybe one per finger, and drops
       trise, so a bench could no longer heat Mhot.
     - high
     - Not built yet: the core is not drawn. When it is, every transistor bench includes the extracted
       ptd_core, and the extraction script writes the hot and reference temperature parameters on every
       finger of Mhot and Mref and fails if one is missing.
     - Listed in signoff/pending under layout_core until the drawn core and its extraction exist.
   * - 2
     - CLK may stop in power-down. If it stops together with EN, ptd_keep never sees EN low, so the analog
       side stays on, or ptd_search stays powered and leaks about 1 uA at ff_hot.
     - high
     - First fix: the pin table stated that CLK must run 5 cycles after EN falls (EN synchroniser,
       isolation, header off). Since revision 2 no flip-flop stays on: ptd_seq and ptd_search sit on
       vddsw, which the header switches from EN without a clock, so CLK may stop with EN. The smoke test
       stops CLK with EN in most of its power-downs.
     - The power bench measures the power-down current twice: with CLK running, and after CLK stops
       30 cycles after EN falls, both judged against the 1 uA limit. That run does not finish within
       CI's limit yet, so the case stays open on signoff/pending (powerdown_current).
   * - 3
     - After a recalibration with SEL = 0, V0 still shows the old N0 as valid until the new search ends, and
       stays valid if EN drops mid-search. BUSY was low during the wake, so a user waiting for BUSY = 0 or
       V0 = 1 reads the stale code.
     - medium
     - ptd_seq clears V0 at the start of every SEL = 0 wake and checks the clear before the search, raises
       BUSY at its first clock, drops it only once V0 reads back after the write, and holds every result
       pin low until then. The datasheet tells the user to wait for BUSY to rise and then fall before
       reading V0 and N0.
     - tests/logic_smoke (recalibration, EN dropped mid-search and during the N0 write, result pins
       watched every 10 ns): 79 checks on the RTL and 79 on the synthesised netlists passed in
       ``make test-logic`` when ptd_seq was written; not yet run in CI. The earlier ptd_keep version
       passed 55 checks in CI.
