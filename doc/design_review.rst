Design review
=============

The plan was reviewed before any design work, and the cases below were worked by hand against it.
Each row names the test or run that now covers the case and what that run gave. Figures name their
run and say whether they come from the schematic, the extracted layout or the model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result now
   * - DR-1
     - Clamp amplifier noise above the loop bandwidth: at 200 pA and 70 C, a clamp gain of 21 with
       10 fF at vph gives 0.053 to 0.062 rms against the 0.04 limit.
     - serious
     - Clamp gain 5 to 10 with a deliberate capacitor at vph.
     - RESULT_DR1
   * - DR-2
     - With the reset switch open the floating node has no DC path, so .op rails the differencing
       amplifier and the noise figure means nothing.
     - serious
     - The noise and hold-state decks hold the switch as a very large resistance from a DC level made
       by a diode-connected copy of the switch; every transient holds ack high for its first 50 us.
     - RESULT_DR2
   * - DR-3
     - An adaptation loop slow enough for a 0.1 Hz corner cannot travel from power-up within a short
       boost, and a settled value read from the last sample hides it.
     - serious
     - Boost of at least 10^4, integrators returned to the rail that minimises travel, final values
       from .op of the same netlist.
     - RESULT_DR3
   * - DR-4
     - A follower whose VSG moves one for one with vdd carries 3 uA at tt, so the idle current reaches
       4.6 uA.
     - serious
     - No bias current absorbs the supply range. The stage currents enter and leave through the vadc
       lines, which move with vdd, process and mean light.
     - RESULT_DR4
   * - DR-5
     - A +1.0 ramp from 20 nA exceeds a 50 nA clamp load, the clamp cuts off and the run diverges.
     - serious
     - The 20 nA ramp goes down first, and the clamp load carries about 100 nA.
     - RESULT_DR5
   * - DR-6
     - A pixel at 200 pA under a 2 nA mean loses stage-2 gain and A_T falls to about 43.
     - serious
     - Project row at a third and three times the mean, preamp floor of 7.0 at every corner, drivers
       in strong inversion.
     - RESULT_DR6
   * - DR-7
     - A 100 ms start-up run with the receiver clocked at 1 MHz costs 25 to 40 CPU-minutes.
     - serious
     - The start-up bench acknowledges through an unclocked transistor loop-back.
     - RESULT_DR7
   * - R2-1
     - Request lines idle at vdd (up to 3.6 V) and would drive the thin-oxide inputs of aer_rx,
       which runs from vddd (1.08 to 1.32 V). No bench sees a voltage at a digital input.
     - serious
     - A receiver of hv transistors supplied from vddd sits between each request line and aer_rx
       (req_receiver), as transistors in the ramp benches.
     - RESULT_R21
   * - R2-2
     - Only the five leaves would be extracted, so coupling from the capacitor array over the other
       leaves to the floating node (0.6 fF from rst moves the OFF threshold by 0.057) appears in no
       netlist.
     - serious
     - The assembled core gets its own analog configuration with DRC, LVS and flat extraction with
       coupling, and the gain, threshold and latency rows run on it.
     - RESULT_R22
   * - R2-3
     - The vadc lines carry the preamp stage current, but sub-picoampere feedback amplifiers would
       drive them directly, so the loops could not hold them.
     - serious
     - A transistor buffer after each integrator drives its vadc line, and the pixel's share of the
       vadc1 current counts in the idle supply row.
     - RESULT_R23
