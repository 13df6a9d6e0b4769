Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked
concrete cases by hand. Each fault they showed is listed below with the fix built into the
first cut and the run that covers it. Results are from the schematic at the typical corner
(tt, 27 C, VDD 1.8 V, VDDP 3.3 V) unless stated. Runs at the other corners are listed in
``signoff/pending`` until they have been made.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 14 14

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
     - Result at tt
   * - R1
     - A feed-forward capacitor across R2 gives at most about 6 degrees of lead, so the loop
       with two integrators has almost no phase margin and rings.
     - blocks loadstep_ringing
     - The OTA's Miller capacitor has a nulling resistor that puts a left-half-plane zero
       below crossover. No feed-forward capacitor.
     - loadstep bench (ring_ratio), every corner
     - RESULT_R1
   * - R2
     - Stepping ITOT alone moves the anode level and so the target; the loop is never tested.
     - blocks loadstep_recover
     - Data is held at zero and IMOD steps 0 to 24 with ITOT 5 to 20, so the VCSEL stays at
       2 mA while the pump load steps 2.5 to 8.5 mA.
     - loadstep bench, which also prints the shift of the mean V(OUT)
     - RESULT_R2
   * - R3
     - Where VF + 1 V lies below the unboosted level, VC would have to go negative and the top
       plates forward-bias their junctions.
     - degrades margin
     - VC has a floor clamp that sources the whole load. The floor follows the load through
       IFLR (see S2 below).
     - loop bench at VF 1.6 and 2.2 V (vc_min_v, top_min_v at least -0.3 V)
     - RESULT_R3
   * - R4
     - A coupler common mode of 0.485 VDDP leaves the IMOD tail in triode at ss_cold.
     - degrades margin
     - Common mode at about 0.55 VDDP.
     - loop bench (tail_min_v at least 0.35 V), ss_cold and ff_cold
     - RESULT_R4
   * - R5
     - The benches started wrong: a stored rail state on the coupler, a sense node starting
       at the first bit, and a forced VDDOD that rails the OTA.
     - blocks eye_dj and headroom
     - Data sits at its mean level through the operating point and stays idle for 2 us while
       the loop settles. The post scripts refuse a window whose 10 ns average of VDDOD moved
       more than 5 mV in the 0.2 us before it.
     - channel and loop benches; the window check is tested in ``tests/``
     - RESULT_R5
   * - R6
     - The CPU estimate was 202 minutes, not 150.
     - degrades margin
     - Mismatch samples run at tt only; benches settle with idle data; minutes are taken
       from the first typical runs.
     - wall time of a full sign-off run, recorded in the bench-time note
     - RESULT_R6
   * - R7
     - With 400 pF of load capacitance the ripple at ff_cold is 95 mV pp; the diode's average
       offset was missing from the budget.
     - degrades margin
     - CL is 520 pF; the diode term is in the budget.
     - loop bench (vddod_pp_mv at most 80 mV at 8.5 mA)
     - RESULT_R7
   * - R8
     - The LA cannot give 26 dB and 1.2 GHz into the 5 V pair from 6 mA.
     - degrades margin
     - The LA may draw 12 mA; the coupler caps are at least ten times the gate load.
     - LA block bench, loaded by the coupler and the pair
     - RESULT_R8
   * - R9
     - From rest both OTA inputs sit below range and VG is undefined, so VDDOD can overshoot.
     - blocks startup rows
     - VG is pulled to VDDP by default in the VDDP domain; LOOP_ON releases it 15 CLKP edges
       after the pump starts; soft start ramps I1.
     - startup bench (peak_v, settle_us)
     - RESULT_R9
   * - R10
     - A clock stopped while enabled lets VC reach VDDP, and VDDOD heads for 6.5 V on restart.
     - degrades margin
     - A VC ceiling clamp, independent of the OTA, keeps VC + VDDP at or below 4.45 V; an
       over-voltage limiter covers an open VCSEL.
     - stop-and-restart and open-VCSEL runs, not yet made
     - not run
   * - R11
     - At VDDP 3.0 V and k = 0.8 the sense input falls below the OTA's range at VF 1.6 V.
     - degrades margin
     - Dividers at k about 0.85.
     - loop bench at VF 1.6 V, ss_cold and ss_hot
     - RESULT_R11

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 14 14

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
     - Result at tt
   * - S1
     - A start from a drained VDDOD drops each top plate about VDDP below VSS on the first
       clock edges, and no row reads the top plates.
     - degrades margin (substrate injection)
     - A 5 V PMOS holds VDDOD at about VDDP while EN is low, so the pump starts from VDDP.
     - startup bench (top_min_v, at least -0.3 V)
     - RESULT_S1
   * - S2
     - A fixed 0.5 V floor on VC holds VDDOD well above target at light load, so at ff_cold
       the load step never returns within 2%.
     - blocks loadstep_recover at ff_cold
     - The floor follows the load: IFLR, a copy of Itot from the ITOT DAC, sets it near
       Iload Rout + 50 mV. Ringing is measured about the settled value after the step.
     - loadstep bench at ff_cold
     - RESULT_S2
