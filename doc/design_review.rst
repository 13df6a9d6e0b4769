Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked
concrete cases by hand. Each fault they showed is listed below with the fix built into the
first cut and the run that covers it. Results are from the schematic at the typical corner
(tt, 27 C, VDD 1.8 V, VDDP 3.3 V) unless stated, from ``signoff sim`` runs of the named bench on
2026-12-20; the block figures come from the block benches in ``benches/blocks``. Every miss is
listed in ``signoff/pending``.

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
     - Result
   * - R1
     - A feed-forward capacitor across R2 gives at most about 6 degrees of lead, so the loop
       with two integrators has almost no phase margin and rings.
     - blocks loadstep_ringing
     - The OTA's Miller capacitor has a nulling resistor that puts a left-half-plane zero
       below crossover. No feed-forward capacitor.
     - loadstep bench (ring_ratio), every corner
     - ring_ratio 0.003 (met); 0.0007 at ss_cold, 0.0008 at ss_hot
   * - R2
     - Stepping ITOT alone moves the anode level and so the target; the loop is never tested.
     - blocks loadstep_recover
     - Data is held at zero and IMOD steps 0 to 24 with ITOT 5 to 20, so the VCSEL stays at
       2 mA while the pump load steps 2.5 to 8.5 mA.
     - loadstep bench, which also prints the shift of the mean V(OUT)
     - mean V(OUT) moved -6.4 mV (met); -25.6 mV at ss_cold (missed, listed)
   * - R3
     - Where VF + 1 V lies below the unboosted level, VC would have to go negative and the top
       plates forward-bias their junctions.
     - degrades margin
     - VC has a floor clamp that sources the whole load. The floor follows the load through
       IFLR (see S2 below).
     - loop bench at VF 1.6 and 2.2 V (vc_min_v, top_min_v at least -0.3 V)
     - least VC 0.53 V, least top plate 0.30 V at VF 1.6 V (met); 0.25 V at ff_cold
   * - R4
     - A coupler common mode of 0.485 VDDP leaves the IMOD tail in triode at ss_cold.
     - degrades margin
     - Common mode at about 0.55 VDDP.
     - loop bench (tail_min_v at least 0.35 V), ss_cold and ff_cold
     - least tail 0.73 V (met); 0.49 V at ss_cold, 0.85 V at ff_cold, VF 1.6 V
   * - R5
     - The benches started wrong: a stored rail state on the coupler, a sense node starting
       at the first bit, and a forced VDDOD that rails the OTA.
     - blocks eye_dj and headroom
     - Data sits at its mean level through the operating point and stays idle for 2 us while
       the loop settles. The post scripts refuse a window whose 10 ns average of VDDOD moved
       more than 5 mV in the 0.2 us before it.
     - channel and loop benches; the window check is tested in ``tests/``
     - every tt window accepted after the changes in the settled-window note; refused at ss_hot VF 2.2 V and ff_cold VF 2.2 and 2.8 V (listed); the 2 us later repeat is not run
   * - R6
     - The CPU estimate was 202 minutes, not 150.
     - degrades margin
     - Mismatch samples run at tt only; benches settle with idle data; minutes are taken
       from the first typical runs.
     - wall time of a full sign-off run, recorded in the bench-time note
     - a whole sign-off run takes 44 minutes on 8 cores against the 30-minute aim (missed, see the bench run-time note)
   * - R7
     - With 400 pF of load capacitance the ripple at ff_cold is 95 mV pp; the diode's average
       offset was missing from the budget.
     - degrades margin
     - CL is 520 pF; the diode term is in the budget.
     - loop bench (vddod_pp_mv at most 80 mV at 8.5 mA)
     - 32 mV pp (met); ff_cold not measured (window refused, listed)
   * - R8
     - The LA cannot give 26 dB and 1.2 GHz into the 5 V pair from 6 mA.
     - degrades margin
     - The LA may draw 12 mA; the coupler caps are at least ten times the gate load.
     - LA block bench, loaded by the coupler and the pair
     - 26.9 dB and 1.05 GHz at tt, 0.96 GHz at ss and 85 C (LA block bench); bandwidth missed, listed
   * - R9
     - From rest both OTA inputs sit below range and VG is undefined, so VDDOD can overshoot.
     - blocks startup rows
     - VG is pulled to VDDP by default in the VDDP domain; LOOP_ON releases it 15 CLKP edges
       after the pump starts; soft start ramps I1.
     - startup bench (peak_v, settle_us)
     - peak 3.77 V, within 2% after 1.79 us (met)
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
     - ring_ratio 0.003 (met); 0.0007 at ss_cold, 0.0008 at ss_hot1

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
     - Result
   * - S1
     - A start from a drained VDDOD drops each top plate about VDDP below VSS on the first
       clock edges, and no row reads the top plates.
     - degrades margin (substrate injection)
     - A 5 V PMOS holds VDDOD at about VDDP while EN is low, so the pump starts from VDDP.
     - startup bench (top_min_v, at least -0.3 V)
     - least top plate -0.37 V (missed, listed); -0.20 V at ss_cold, -0.16 V at ss_hot
   * - S2
     - A fixed 0.5 V floor on VC holds VDDOD well above target at light load, so at ff_cold
       the load step never returns within 2%.
     - blocks loadstep_recover at ff_cold
     - The floor follows the load: IFLR, a copy of Itot from the ITOT DAC, sets it near
       Iload Rout + 50 mV. Ringing is measured about the settled value after the step.
     - loadstep bench at ff_cold
     - VDDOD rests at VDDP + 0.03 V at VF 1.6 V; the ff_cold load step is refused because the loop has not settled at light load (listed)
