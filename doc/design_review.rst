Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked
concrete cases by hand. Each fault they showed is listed below with the fix built into the
first cut and the run that covers it. Results are from the schematic at the typical corner
(tt, 27 C, VDD 1.8 V, VDDP 3.3 V) unless stated. Results marked clean-clone come from the whole
``signoff run signoff/salto.toml`` (or ``signoff/core.toml`` for the drawn core) of the
clean-clone ``.ci/run`` of 2026-12-23 on commit 9d61527, which gave the same figures as the run
of db97fc2 wherever the README quotes that run; every other result names its run or note and
its date. Every miss is listed in ``signoff/pending``.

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
     - at VF 2.8 V ring_ratio 0.0035 most (ss_cold), met (clean-clone); below the floor band
       0.203 to 0.239 at ss_cold and VF 1.9 to 2.2 V (missed, listed as loadstep_below_floor;
       floor hand-over note, 2026-12-22)
   * - R2
     - Stepping ITOT alone moves the anode level and so the target; the loop is never tested.
     - blocks loadstep_recover
     - Data is held at zero and IMOD steps 0 to 24 with ITOT 5 to 20, so the VCSEL stays at
       2 mA while the pump load steps 2.5 to 8.5 mA.
     - loadstep bench, which also prints the shift of the mean V(OUT)
     - mean V(OUT) moved -5.6 mV at tt and -9.0 mV at ss_hot, the most (met, clean-clone),
       with the ITOT DAC on the bias diode's own unit (ITOT and IMOD tracking note)
   * - R3
     - Where VF + 1 V lies below the unboosted level, VC would have to go negative and the top
       plates forward-bias their junctions.
     - degrades margin
     - VC has a floor clamp that sources the whole load. The floor follows the load through
       IFLR (see S2 below).
     - loop bench at VF 1.6, 2.2 and 2.8 V (top_min_v at least -0.3 V, project row
       review_top_plate)
     - least top plate 0.337 V at tt and 0.288 V at ff_cold, both at VF 1.6 V (met,
       clean-clone)
   * - R4
     - A coupler common mode of 0.485 VDDP leaves the IMOD tail in triode at ss_cold.
     - degrades margin
     - Common mode at about 0.55 VDDP.
     - loop bench (tail_min_v at least 0.35 V, project row review_tail), every corner
     - least tail 0.721 V at tt, 0.494 V at ss_cold and 0.857 V at ff_cold, VF 1.6 V (met,
       clean-clone)
   * - R5
     - The benches started wrong: a stored rail state on the coupler, a sense node starting
       at the first bit, and a forced VDDOD that rails the OTA.
     - blocks eye_dj and headroom
     - Data sits at its mean level through the operating point and stays idle for 2 us while
       the loop settles. The post scripts refuse a window whose 10 ns average of VDDOD moved
       more than 5 mV in the 0.2 us before it.
     - channel and loop benches; the window check is tested in ``tests/``
     - the benches now start settled instead (T7); at reltol 5e-4 the repeat with the window
       2 us later agrees within 2.7 mV and 0.01% for the loop at VF 1.6, 2.2 and 2.8 V and
       within 1.8 ps and 0.12% for the channel at 1 and 1.25 Gb/s, at ss_hot and ff_cold (met,
       later-window note, 2026-12-21)
   * - R6
     - The CPU estimate was 202 minutes, not 150.
     - degrades margin
     - Mismatch samples run at tt only; benches settle with idle data; minutes are taken
       from the first typical runs.
     - CPU time of the whole ``.ci/run`` (run-time note)
     - as T7 below
   * - R7
     - With 400 pF of load capacitance the ripple at ff_cold is 95 mV pp; the diode's average
       offset was missing from the budget.
     - degrades margin
     - CL was 520 pF in the first cut and is 450 pF since the flying capacitors grew to
       120 pF (T3); the diode term is in the budget.
     - loop bench (vddod_pp_mv at most 80 mV at 8.5 mA)
     - 43.4 mV pp at tt and 63.8 mV pp at ff_cold, VF 2.8 V (met, clean-clone)
   * - R8
     - The LA cannot give 26 dB and 1.2 GHz into the 5 V pair from 6 mA.
     - degrades margin
     - The LA may draw 12 mA; the coupler caps are at least ten times the gate load. Since
       2026-12-21 the first two stages carry cascodes with their gates on VDD.
     - LA block bench, loaded by the coupler and the pair
     - 32.1 dB and 1.36 GHz at tt, 1.24 GHz at ss_hot, 26.6 dB least at the crossings
       (la_block bench of the crossings, 2026-12-21, LA crossing-gain note); met
   * - R9
     - From rest both OTA inputs sit below range and VG is undefined, so VDDOD can overshoot.
     - blocks startup rows
     - VG is pulled to VDDP by default in the VDDP domain; LOOP_ON releases it 16 CLKP edges
       after the pump starts; soft start ramps I1.
     - startup bench (peak_v, settle_us)
     - peak 3.77 V, within 2% after 1.43 us at tt and 1.82 us at ss_hot (met, clean-clone);
       with VDDP up 1 us before VDD and EN strapped high, VDDOD rests at VDDP and LOOP_ON
       rises on the 16th CLKP edge after the power-on clear (met), but during the VDDP ramp a
       driver input stands 0.38 V above its well against 0.3 V (missed, listed as
       review_r9_sequence; sequence review deck, tt, 2026-12-22, review-runs note)
   * - R10
     - A clock stopped while enabled lets VC reach VDDP, and VDDOD heads for 6.5 V on restart.
     - degrades margin
     - A VC ceiling clamp, independent of the OTA, keeps VC + VDDP at or below 4.45 V; an
       over-voltage limiter covers an open VCSEL.
     - stop-and-restart and open-VCSEL runs at ff_cold and ss_cold (``benches/review``)
     - clock stop: peak 3.90 V at most (met); each junction measured against its own well,
       the largest forward bias is 0.52 V at ff_cold and at ss_cold with VF 1.6 V (missed);
       open VCSEL: peak 4.46 V at ss_cold and 4.29 V at ff_cold (met), but at ff_cold VDDOD
       passes the hold well by 0.35 V (missed); both listed as review_r10 (review decks,
       2026-12-22)
   * - R11
     - At VDDP 3.0 V and k = 0.8 the sense input falls below the OTA's range at VF 1.6 V.
     - degrades margin
     - Dividers at k about 0.85.
     - loop bench, least sense input (fb_min_v, project row review_sense_input)
     - 1.837 V at ss_hot, VF 2.2 V, VDDP 3.0 V (met, clean-clone)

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
     - no top plate below 0 V at any corner since the fix of T8 below (met, clean-clone)
   * - S2
     - A fixed 0.5 V floor on VC holds VDDOD well above target at light load, so at ff_cold
       the load step never returns within 2%.
     - blocks loadstep_recover at ff_cold
     - The floor follows the load: IFLR, a copy of Itot from the ITOT DAC, sets it near
       Iload Rout + 50 mV. Ringing is measured about the settled value after the step.
     - loadstep bench at ff_cold
     - at VF 2.8 V the ff_cold load step settles in 0.16 us (met, clean-clone; U7 below);
       below the floor band the step moves the rail 52 to 133 mV up onto the floor's level at
       the higher code (missed, listed as loadstep_below_floor; floor hand-over note,
       2026-12-22)

Review of the first cut
-----------------------

The first cut was read as a design review, its netlists, benches, pending list and notes. The
results below are from the schematic unless they name the extracted layout, and each names its
run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 14 14

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
     - Result
   * - T1
     - The stability figure measured only the V-to-I loop; the regulation loop through the
       pump was never measured, nor the ceiling and limiter loops.
     - blocks stability
     - The stability bench breaks the regulation loop at the OTA's fa gate and injects four
       tones (1 to 8 MHz) in a settled transient run at 2.5 and 8.5 mA; its least margin is
       pm_deg. A doubled Miller capacitor was tried and reverted (regulation-margin note).
     - stability bench, every corner; scratch runs of the ceiling and limiter loops
     - 64.5 degrees at tt and 63.4 least (ff_cold) on the schematic core since the fix of U4
       (met, clean-clone); with the core extracted not measured since U4; the ceiling loop
       settled within 0.5 mV pp and the limiter within 4 to 12 mV pp, no limit cycle (scratch
       runs, 2026-12-21, limiter-loops note)
   * - T2
     - At ff_cold the clock-averaged VDDOD wandered 6 to 10 mV pp, so every ff_cold window was
       refused.
     - blocks seven rows at ff_cold
     - An 80 fF MIM filters the pump ripple at fa, and the floor's current reaches the OTA
       only past a threshold (U7). The wander left was the simulator's: at reltol 1e-3 the
       clock-averaged rail takes a random walk that tighter tolerances remove, so the channel's
       configuration runs at reltol 5e-4 (wander note), with device bypass, which moves no
       figure by more than 1.8 ps or 0.1% (bypass note).
     - loop, channel and load-step benches at every corner
     - every loop and channel window accepted at every corner, with the windows 1.1 us after
       the data starts (clean-clone); a 6.3 us loop run at tt moves under 0.1 mV in 0.2 us from
       0.6 us (wander note, 2026-12-21)
   * - T3
     - The VC ceiling took its threshold from VDD and clamped regulation at ss_hot.
     - blocks headroom_min
     - The ceiling compares VC + VDDP with VREF; the flying capacitors are 120 pF and the
       switches wider, so Rout is lower.
     - loop bench at ss_hot and ss_cold, VF 2.8 V
     - threshold 4.394 to 4.414 V over the corners and ceiling margin 126 mV at ss_hot and
       246 mV at ss_cold (loop runs, 2026-12-21, VC ceiling note; headroom_min 0.824 V at
       ss_hot before); headroom_min 0.951 V at ss_hot and VF 2.8 V (met, clean-clone)
   * - T4
     - A clock lost while EN is high let VDDOD sag to 2.25 V and forward-biased the hold
       device's source by about 1 V.
     - degrades margin (latch-up)
     - A missing-clock detector acts like EN low: the hold turns on and VG goes to VDDP.
     - scratch run at tt; clock_stop review deck at ff_cold and ss_cold
     - ff_cold and ss_cold as in R10 above: peak 3.90 V at most (met), largest forward bias
       0.52 V against 0.3 V (missed, listed as review_r10; review decks, 2026-12-22)
   * - T5
     - salto_ctrl's LFSR had the lock-up state 0000 and no reset but EN.
     - blocks function with EN tied high
     - A four-stage ripple counter that leaves every state releases LOOP_ON on the 16th CLKP
       edge; nine cells.
     - Icarus test from every flop and latch state (``tests/test_ctrl.py``); R9 sequence deck
     - every state reaches LOOP_ON, and with the power-on clear (salto_por inside salto_ctrl)
       every state with a clear releases on exactly the 16th edge (2050 cases); on transistors
       with VDDP before VDD, LOOP_ON rises on the 16th CLKP edge (met; sequence review deck,
       tt, 2026-12-22)
   * - T6
     - The held-zero load step answered in a state the channel does not run in.
     - hides a failure
     - A second load step with the bench VCSEL at vf 2.98 V, so the anode sits at its
       operating level for VF 2.8 V (rows review_loadstep_recover_anode and _ringing_anode).
     - loadstep bench at every corner
     - 0.91 us at tt and 0.99 us at ss_cold, ringing ratio at most 0.0032 (met, clean-clone);
       the rows run at those two corners to keep the sign-off within its CPU budget
   * - T7
     - The sign-off would not fit a 2-core machine.
     - blocks landing
     - Every bench but startup starts settled, with the logic's latches and the pump's
       lost-clock detector set by .ic, and opens its window within 1 to 1.5 us; startup runs
       4 us from a supply ramp; device bypass; the two configurations run side by side.
     - run time of a whole sign-off run (bench run-time note)
     - 106.5 CPU minutes for the whole clean-clone ``.ci/run`` of 93d4667 (pytest, build and
       both configurations) and 18.4 minutes of wall time on 8 cores (met, run-time note); no
       run on 2 cores has been made, so each run's time there is not measured (listed as
       ci_budget)
   * - T8
     - Start-up from rest drove a top plate to -0.37 V at tt and -1.2 V at ff_cold.
     - degrades margin
     - The hold and the VG pull-up stay on until the clock runs, and while the clock is
       stopped each bottom-plate driver follows its own top plate.
     - startup bench (review_startup_top_plate)
     - no top plate below 0 V at any corner, with the deck starting from a 50 ns supply ramp
       (met, clean-clone); the operating-point start gave -0.55 V at tt and -0.71 V at ff_cold
       once the switches' symmetric point resolved the other way (start-up top-plate note,
       2026-12-21)
   * - T9
     - The R11 row cited the load-step result.
     - minor
     - The loop bench prints the least sense input.
     - loop bench, every corner, VF 2.2 V
     - 1.837 V at ss_hot, VF 2.2 V (R11 above)

Review of the drawn core
------------------------

The drawn core was read as a design review, its netlists, decks, post scripts, stability fit,
layout script and extraction, with short runs at ss_cold on the capacitance-only extraction.
The results below name their source (schematic or extracted) and their run, of 2026-12-21 and
2026-12-22. Results marked clean-clone come from the run named at the head of this review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 14 14

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
     - Result
   * - U1
     - salto_pump was one row 3503 by 377 um, with its eight high-current nets on one 2 um
       metal4 track each, 35 to 57 ohm from the ports to the halves, and the extraction was
       capacitance only.
     - blocks the extracted rows
     - The pump is redrawn with two-dimensional MIM arrays over a device row, metal4 lanes
       with metal5 straps, ports on the mirror axis and VDDP decoupling beside the drivers.
       The project's extraction carries the resistance of the eight nets, reduced to one node
       per merged device, and core.toml prints the worst port-to-device resistance of each.
     - rails bench (pump_rail rows, extracted); loop bench with the extracted pump
     - extracted: 3.31 ohm on VDDP, 3.28 on VSS, 2.74 on VDDOD and 2.90 on VC against 2 ohm,
       T1, T2, B1 and B2 met (clean-clone run); with that resistance the loop bench at tt was
       refused, the pump's output resistance near 93 ohm against 66, and the channel keeps the
       schematic core (pending rows pump_rail and core_extracted_benches)
   * - U2
     - The start-up check judged the rail against its own last 0.5 us, so a rail left on the
       floor passed.
     - hides a failure
     - The final clock-averaged rail must lie within 2% of the mean anode plus 1.0 V, and
       LOOP_ON must be high at the end of the run.
     - startup bench at every corner; tests of the check
     - met at every corner on the schematic, 1.43 us at tt and 1.82 us at ss_hot, every final
       level within 2% of its target with LOOP_ON high (clean-clone run)
   * - U3
     - The stability fit had no drift term and no settled-window check.
     - can report a pass that is not real
     - Each side is fitted with an offset, a slope and the tones over two consecutive 0.6 us
       windows; a change of the mean VDDOD or VG by more than 0.5 mV/us between them, or
       margins more than 1 degree apart, refuse the run.
     - stability bench at every corner; tests with a 57.7 degree loop drifting by up to
       4 mV/us in both signs
     - the drifting loop reads within 0.5 degree; every corner's windows accepted (clean-clone
       run)
   * - U4
     - The compensation could not reach 60 degrees (53.8 schematic, 46.7 extracted at tt).
     - blocks stability
     - CC from 1.28 to 1.93 pF (zero at 0.83 MHz), the first stage's tails and loads and the
       second stage doubled so VG keeps its slew; the stability deck puts the anode at its
       operating level (2.78 V) at every corner.
     - stability and loadstep benches at every corner (schematic)
     - stability 64.5 degrees at tt and 63.4 least (ff_cold), met; load step 1.25 us worst
       (ss_hot) with ringing at most 0.0035, 0.16 us at ff_cold; schematic, clean-clone run;
       with the core extracted not measured
   * - U5
     - salto_core placed the two cells without a wire between them.
     - hides a failure
     - salto_feedback stands below the pump by its port straps; VG, FLI, a Kelvin VDDOD line from
       the pump's VDDOD port, VREF and the supplies are drawn, and salto_core is compared by
       LVS and extracted as one cell.
     - core configuration (DRC, LVS and pex of salto_core)
     - DRC clean, LVS matched and extraction accepted for salto_core (clean-clone run); the
       routes carry 0.23 to 0.37 ohm on the supplies and VDDOD (hand figures, core-routes note);
       salto_core covers 1.268 mm2 against 0.6 mm2 (pending row core_area)
   * - U6
     - At VDD 1.71 V and VDDP 3.6 V the clock level shifter stuck.
     - blocks the pump
     - Pull-downs tripled, latch PMOS 9 um, keepers 4 um, matched ck and ckb paths.
     - pump_block, 28 crossings
     - ten edges everywhere (schematic)
   * - U7
     - Load step: the floor's VG-gated feed cut out before the series device took the load.
     - blocks loadstep_recover
     - Floor ungated; its current past IFLR/4 drives CC; gate filtered.
     - loadstep bench, VF 2.75 to 2.8 V
     - 0.16 us at ff_cold (clean-clone run)
