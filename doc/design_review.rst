Design review
=============

The architecture plan was reviewed before any circuit was designed, by reviewers who had no part
in it and worked from the specification and the plan alone. A second reading of the plan added
cases S1 to S6. Each row gives the failing case, its severity, the fix taken into the plan and
the test or run that covers it. A run marked "not yet run" or "not made yet" does not exist yet,
so the finding is not closed.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - With I_cp = 20 uA, 7 kOhm and 60 pF the loop crosses over at 0.31 to 0.50 MHz with 37 to
       49 deg at every corner, because I_cp R K_vco / N is in rad/s when K_vco is in Hz/V.
     - blocker
     - I_cp = 125 uA, which gives 1.01 to 2.97 MHz and at least 59 deg over K_vco 300 to
       600 MHz/V, R and C within 10% and I_cp within 15%.
     - ``blocks`` rows ftl_bw and ftl_pm in the CI run of 41b00ea: 2.47 to 2.85 MHz and 60.7 to
       65.1 deg at the six points (model at the bench's block runs, schematic), with the pump
       mirror cut to seven fingers (about 110 uA) because K_vco is 575 to 822 MHz/V at the lock
       points; the pump's small-signal gain of about 1.3 is not in the model (open item
       pump-gain). The model's known-answer test (20 uA, 450 MHz/V: 0.407 MHz). The behavioural
       closure deck (``benches/closure``) settles with the design values.
   * - R2
     - Trim with trial injection: injection pins the phase, so each bit is decided by noise and
       a residual of several LSB gives 7 to 29 ps of deterministic jitter.
     - blocker
     - Each bit is decided with injection off, by a sampler clocked by the pulse generator's
       drive while the loop settles at the trial code.
     - Logic bench on the model with the zero at 32 positions and the pump offset at +-48 ps at
       200 MHz: m within 2 ps. The sampler is in ``inj_pulse``; its reading flips 17 to 48 ps
       before the zero at tt (R18), and a transistor run showing ``late`` change sign at the
       right code is not made yet.
   * - R3
     - At ss the NMOS switch tied across a tank centred on VDD has Vgs = 0 at the zero crossing,
       so beta falls far below what +-20 MHz needs.
     - blocker
     - The switch reaches the tank through two cap_cmim and has its source and drain biased near
       ground; it is sized for beta >= 0.7 at ss with qw = 12.
     - ``inj`` row inj_hold at ss, qw = 12: 4.4 MHz, not met (schematic). The switch's coupling
       capacitors load the tank while it is on, so each pulse retards the tank by a near-fixed
       phase. The switch on-resistance table (``make tables``) covers a source from 0 to 1.14 V.
   * - R4
     - When the reference stops after an edge, DN stays on until the logic acts and V_Ctrl moves
       0.35 V at 125 uA.
     - major
     - A missing-edge latch in the PFD tristates the pump and blocks injection on the second
       feedback edge with no reference edge between.
     - ``pump`` bench figure stop_dv_mv: 13.7, 17.5 and 11.6 mV at tt, ss and ff with the
       rebuilt pump drive (schematic), above one period's charge of about 10 mV, cause not
       traced. The model's relock holds the latch and its one period of charge.
   * - R5
     - Loss of reference during BAND, TRIM or ACQ hangs a window or decides a bit from a stuck
       flag.
     - major
     - Loss detector in every state after BIAS, a time-out on every window, restart at BAND on a
       loss before LOCKED.
     - Logic bench on the model with reference gaps of 30 ns, 150 ns and 10 us, one during TRIM:
       pass.
   * - R6
     - ACQ exits on a frequency count, which cannot see phase, and on relock with the gate open
       the first pulses move an edge by up to 47 ps.
     - major
     - ACQ exits on the PFD's phase-window lock flag plus a settle time. The gate closes
       glitch-free on loss and reopens in GATE.
     - Model relock over a swept return phase (logic bench and ``blocks`` relock_time); the
       ``gate`` bench runts row is not built yet.
       The lock flag is in ``pfd``.
   * - R7
     - At ss and 6.400 GHz band 0 tops out 30 MHz short, a 128-cycle count picks the wrong band,
       and LOCKED is flagged with V_Ctrl at a rail.
     - major
     - The band is verified by phase lock within 1.2 us and switched once. Unlock in LOCKED
       restarts at BAND, and ``cal_fail`` is raised when neither band locks.
     - Logic bench on the model with the target 10, 20 and 40 MHz beyond band 0's edge: the
       right band at the end of each.
   * - R8
     - An S-shaped C-V gives a K_vco spread of 5 to 7 within a band, so the bandwidth spans 0.8
       to over 3.5 MHz.
     - major
     - The bank is split into groups of unlike threshold, so K_vco at the six lock points stays
       within 300 to 600 MHz/V.
     - ``vco`` bench figures kvco_6144_mhz_v, kvco_6400_mhz_v and kvco_ratio: 413 to 472 MHz/V,
       ratio at most 1.06, at every corner (schematic). The bands tune with opposite signs, so
       the pump's ``pol`` follows the band.
   * - R9
     - omega_p placed just above the top frequency contradicts xi from 0.5 to 2, and equation
       (2) as printed has a negative radicand for 0.30 < xi < 3.4.
     - major
     - omega_p at 1.16 to 1.33 times 6.4 GHz. Equation (2) uses (1 - xi)^2 + 4 xi k^2.
     - The model's tank tests hold Omega(1, 0.76) = 0.754. The design note's fit to the ``vco``
       bench by hand at tt (``RUN=note_tt``, extracted core) puts omega_p at 9.72 GHz, 1.52
       times 6.4 GHz, with 86 MHz RMS error at its two anchors, and between 8.4 and 10.3 GHz with
       the fit's assumptions moved, so the placement is not shown within 1.16 to 1.33. ``vco``
       range rows at every corner.
   * - R10
     - A settling run on 6.4 GHz carriers over 3 to 18 us needs 1 to 6 million steps.
     - major
     - The settling run uses a phase-domain oscillator and dividers fitted at the corner. The
       ten-cycle transistor run starts at the settled state.
     - ``loop`` bench logs steps and CPU time of each run. Run by hand at ss and 200 MHz
       (schematic, with up to four other ngspice runs on the 8 cores): six oscillator fits of
       3,863 to 3,964 steps and 64 to 76 s each, the free whole-IP run 7,064 steps and 228 s,
       the two settling runs of 60 and 80 reference cycles 15,125 and 20,594 steps and 172 and
       245 s, the ten-cycle transistor run 20,255 steps and 622 s; 28 minutes of CPU in all.
   * - R11
     - With beta = 0.6 and a sinusoidal correction law the hold range is 19.1 MHz.
     - major
     - beta >= 0.7 at ss with qw = 12.
     - ``inj`` row inj_hold: 0 MHz at ss with the resistive branch, which has no restoring zero
       there (R13), not met.
   * - R12
     - The varactors load vctl by 1.4 to 2.9 pF, which adds to C2, and with 3 pF planned the
       worst phase margin is 54.9 deg.
     - minor
     - C2 of 3 pF includes the varactors' load.
     - ``vco`` figure cvctl_pf: 0.46 to 0.53 pF, so C2 in ``lpf`` is 2.5 pF. ftl_pm 59.0 to 64.5
       deg at the six points, from the model at the loop bench's block runs of commit 9ef58b0 (the
       ``blocks`` bench's own runs, now in CI).
   * - S1
     - A band that misses the reference by 60 MHz makes the feedback slip, which sets ``miss``
       and reads as a lost reference, so start-up restarts at BAND for ever and never reaches
       the time-out or ``cal_fail``.
     - major
     - Before LOCKED the logic re-arms the missing-edge latch while its reference prescaler
       still counts, and only a stopped prescaler counts as loss. The logic bench gets a
       ``cal_fail`` case with the reference below both bands.
     - Logic bench on the model: the cases with the reference below both bands and above both
       end in ``cal_fail`` with injection off and the gate shut (``cal_fail_flagged`` = 1).
   * - S2
     - The ten-cycle transistor run started at the model's equilibrium cannot show the
       deterministic jitter of the settled loop, since the loop moves V_Ctrl by only 0.16 mV in
       ten cycles while a settled discrepancy of 8 ps gives 7 ps of jitter.
     - major
     - The transistor run is repeated with V_Ctrl moved until the pump's mean net charge per
       reference cycle is zero, and dj is read from that run.
     - Superseded by R20: the ten-cycle run starts at the model's injection-on equilibrium and
       prints tr_net_charge_fc beside dj_ps at every point of the CI run.
   * - S3
     - The trim is set once at start-up, so a supply or temperature drift that moves the delay
       difference between the injection and feedback paths by 8 ps gives about 6 ps of jitter.
     - major
     - In LOCKED the logic samples the tank at each pulse and steps the trim one code on a
       sustained majority. A dj case trimmed at one temperature and supply and run at another is
       added.
     - LOCKED tracks the fraction from ``late`` on skipped pulses (R27). The logic bench's 8 ps
       drift cases pass on the model. A dj case trimmed at one temperature and supply and run
       at another is not made yet.
   * - S4
     - TRIM needs six trials of 0.76 us but is budgeted for four, so lock takes 8.6 us when the
       first band is wrong.
     - major
     - The search checks one end only, compares each trial with it, and decides on 16 samples.
       The lock_time bench starts once in the wrong band and reports the slowest case.
     - The trim search was reworked as one search over both halves with redundant steps (R19).
       Model lock from reset 7.15 us at the nominal set; ``blocks`` row lock_time in the CI run.
   * - S5
     - A second reference dropout during relock sends the logic from ACQ to BAND, so the gate
       opens at least 5.8 us after the final return.
     - major
     - A calibrated flag is kept. While it is set, a loss in ACQ, INJ or GATE returns to the
       held-band relock. The relock bench gets a double dropout.
     - Model relock with a second dropout 1.36 us at the nominal set; ``blocks`` row
       relock_time in the CI run.
   * - S6
     - The I and Q gates each synchronise the enable on their own clock, so Q can open three
       quarters of a cycle before I and a burst can hold one more pulse on one clock.
     - major
     - The enable is synchronised once, launched on I's rising edge, and feeds both gates'
       final flops.
     - ``benches/blocks/run_blocks.py`` sweeps the enable over eight phases at tt and ss: no
       runt, no order error and equal I and Q pulse counts (schematic). ``gate`` bench: not yet
       run.

Review of the first loop
------------------------

The first loop on transistors was read as a design review: its netlists, its failure notes, the
figures of a whole CI run, and a ten-cycle run at tt in which the tank's crossing jumps about
16 ps later at each pulse and then drifts back. The plan was revised after it (injection,
tracking loop, logic, benches), and a second and a third reading of the revised plan added R18
to R29.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R13
     - The first injection branch (33 Ohm, two 0.79 pF couplers, 100 ps pulse) has omega R_on
       C_c/2 of about 0.5, so it is a 0.3 pF capacitor switched across the tank: about 1 rad of
       retard a pulse at any alignment, hold 4.4 MHz at ss, dj 22 to 34 ps.
     - blocker
     - The branch acts as a conductance while on (omega R_on C_c/2 >= 3), budgeted by the
       measured phase response (PRC).
     - ``inj`` bench by hand (schematic, qw = 12): a restoring zero with slope 1.17 at tt and 1.22
       at ff, omega R_on C_c/2 of 8 to 13. ``inj`` at ss in a clean-clone run of commit 9ef58b0:
       no restoring zero, -24 MHz held and +1 MHz not, inj_hold 0 MHz, not met.
   * - R14
     - The settling run kept injection off, so the lock rows showed the tracking loop alone and
       the ten-cycle run started where injection had not acted.
     - major
     - The settling run has injection on through the measured PRC. The ten-cycle run starts at
       the model's injection-on equilibrium and prints the pump's net charge beside dj.
     - ``loop`` bench (``benches/loop.py``): the settling run has injection on through the phase
       response measured at the corner, and the ten-cycle runs start at the model's equilibrium and
       print tr_net_charge_fc at every point of the CI run. In the run of commit 9ef58b0 the net
       charge was -261 to +232 fC a cycle, so the transistors are not at the model's equilibrium,
       not met.
   * - R15
     - The pump's UP switch was driven through one gate and DN through two, with a reset of 370
       to 540 ps, so the net charge with coincident edges was 13.5 to 15 fC.
     - major
     - The same gate count on both switches, a reset near 150 ps, the coincident net charge
       within 2 fC, and the offset's drift at most 3 ps over supply and temperature.
     - ``pump`` bench: coincident charge 0.59 and 0.91 fC at tt, 1.01 and 1.71 fC at ss, -0.78 and
       -0.96 fC at ff (pol 0 and 1, schematic), met. Reset 237, 342 and 168 ps, and the offset's
       drift over supply and temperature 8.2 ps at ss in the pump crossings, not met.
   * - R16
     - The tank swung 3 V peak to peak differential, so the pair's drains and the band 1
       varactors saw more than the kit allows for thin-oxide devices.
     - major
     - The amplitude comes down to 0.8 to 1.1 V differential peak, and the largest terminal
       voltages are printed at each corner and held to the kit's limits.
     - ``vco`` bench figure vmax_margin_v, row vco_stress: 0.11, 0.19 and -0.20 V at tt, ss and ff
       (schematic), not met at ff, where the bench reads it on a ring of the envelope after the
       kick.
   * - R17
     - The constant-gm bias makes I_cp follow 1/R^2, so with the passives opposite the
       transistors I_cp moves by about a quarter.
     - major
     - The passives' spread is part of the bandwidth budget, and the crossings include the pump
       and bias with the passives opposite the transistors.
     - Crossings (``make crossings``, ``doc/crossings.md``): I_cp 81 uA at ss -40 C, 204 uA at ff
       105 C 1.14 V, 95 uA at ff with high-resistance passives and 183 uA at ss with
       low-resistance passives, not met. The blocks bandwidth at the crossings is not run.
   * - R18
     - A static retard of the pulse costs jitter wherever the lock point is not the PRC's zero.
     - blocker
     - The lock point is the PRC's restoring zero, where a pulse changes nothing. The trim aims
       at it through a sampler clocked there, and the pulse is strong (beta 0.7 to 1.3, at least
       0.8 rad either side).
     - ``inj`` prints the zero and the sampler's error. At tt the sampler's reading flips 17 to 48
       ps before the zero (runs by hand), not met.
   * - R19
     - A 4-bit search leaves m anywhere in 0 to 6 ps, and LOCKED stepping whole codes toggles
       between two codes.
     - major
     - Rounding by half an LSB, trials settled in proportion to their step, a fractional
       accumulator with a first-order sigma-delta, and LOCKED stepping at most once each 20 us.
     - Logic bench on the model (nominal parameter set): m after TRIM from -1.43 to +1.12 ps, and
       the 8 ps drift cases tracked back to within 1.38 ps in 600 us.
   * - R20
     - Ten reference cycles cannot move the 4 to 7 us slow mode, so a V_Ctrl error carried in
       stays as detuning.
     - major
     - The ten-cycle run starts at the model's injection-on equilibrium, and the charge from the
       fourth cycle on is printed beside dj.
     - ``loop`` figure tr_net_charge_fc at every point of the CI run.
   * - R21
     - The reference returns with a random phase, so relock takes 1.6 to 2.5 us against 2 us.
     - major
     - The feedback divider is held and released on a reference edge, and ACQ's wait counts
       from lock.
     - Hold bench (``benches/blocks``) at tt and ss: the feedback stops and is released after a
       reference edge, but its first edge comes 0.33 to 1.1 ns late. Model relock 0.84 to 0.91 us,
       1.36 us with a second dropout (nominal set); ``blocks`` row relock_time in the CI run.
   * - R22
     - With large couplers the switch-side nodes follow the tank's full swing, so nodes biased
       near ground swing below -0.4 V and the off switch conducts at each trough.
     - major
     - The switch side is biased at 0.3 to 0.45 V and the amplitude is at most 1.1 V
       differential peak at ff cold.
     - The switch side is biased from a replica at 0.39 to 0.48 V; its minimum is -0.20 V without a
       pulse and -0.30 to -0.35 V after one (``inj`` by hand), not met.
   * - R23
     - The PRC has one restoring zero per oscillator period, so a 90 ps trim reaches one in only
       half of the cases.
     - major
     - The feedback is retimed by I or by Q, one bit that the search takes first.
     - ``retime_ff`` has I and Q copies of its second flop: the shift is 59.6 ps at tt against 78 ps
       and wrong at ss (hold bench), not met. The logic bench with the zero across a whole period
       passes on the model.
   * - R24
     - The switch's strength followed the corner in the plan's feasibility runs (slope 1.2 at tt,
       1.7 at ff, no zero at ss).
     - major
     - The switch's overdrive is held over corners by its drive or bias.
     - The replica bias holds the switch's R_on over corners, but at ss the phase response still has
       no restoring zero (``inj``), not met.
   * - R25
     - Through 21 kOhm feeds the pulses pumped the switch-side nodes down to -0.27 to -0.37 V.
     - minor
     - Stiffer feeds for the switch side.
     - Replica feed for the switch side: the nodes still reach -0.30 V after a pulse, not met.
   * - R26
     - With one zero per period a polarity taken from a range-end trial lands the search on the
       wrong flip in half of all calibrations.
     - blocker
     - The decision's polarity is a design value from the PRC, checked by the ``inj`` bench at
       each corner.
     - ``inj`` prints prc_polarity_ok; shown at tt on one run by hand. The logic bench with the zero
       across a whole period passes on the model.
   * - R27
     - In LOCKED the sampler reads with the switch on, which magnifies its offset and inverts
       the sign above beta = 1.
     - major
     - LOCKED reads ``late`` only on pulses that the switch skips (one in 64).
     - ``rtl/bacrys_track.sv`` reads ``late`` on the skipped pulses only; the logic bench's drift
       cases pass on the model. A transistor run of the sampler on a skipped pulse is not made yet.
   * - R28
     - The retiming bit decided at the edge of a half leaves no room for drift.
     - major
     - The bit is decided at the middle of the overlap, and LOCKED flips it and moves the code
       by half a period at a range end.
     - Logic bench cases with the zero near each half's end and the drift past either range end pass
       on the model.
   * - R29
     - Whole codes of 6 ps leave up to 3.1 ps of rounding, 4.6 to 6 ps of dj with the sampler's
       error.
     - major
     - TRIM resolves two fractional bits, each trial settling in proportion to its step.
     - Logic bench on the model: m after TRIM within 1.43 ps and lock from reset in 7.15 us at the
       nominal parameter set; ``blocks`` row lock_time in the CI run.

Review of the drawn core and the injected loop
----------------------------------------------

The loop with the drawn core was read again as a design review: the loop bench's runs at tt with
a reference inside the range, traced further than the bench prints, and scratch runs of the
pulse and the core. R30 to R44 came from it. Where a row says "none yet", no run covers the
finding so far and it stays open.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R30
     - With injection on, the whole IP's CML divide-by-2 counted 17 to 19 edges a reference
       period and the CMOS I clock 7 to 12, against 16, because the 94 ps pulse empties the tank
       at tt and the envelope rings after it.
     - blocker
     - A pulse of 0.2 to 0.3 of an oscillator period taking at most 30 % of the tank's energy,
       an envelope that recovers without a ring, and a divider that counts through a pulse.
     - ``loop`` prints tr_half_count and tr_fb_cycles at every point (row half_rate_count): in
       the clean-clone CI run here of commit 0fd8e4d they read 4 to 9 and 53 to 92, and the log
       names the count a divider fault at every point. The pulse is now formed by a split
       driver at the switch's gate (40 to 48 ps of conduction) and the core has a tail reference
       and a 0.6 pF tail capacitor. The ``divider`` bench by hand at tt on the merged design
       (commit 20e42df with the new pulse, extracted core) lost no edge at the 16 positions
       within a quarter period of the zero and 6 beyond it; the CI run measures it at every
       corner and half_rate_count at every point. Open until those are met.
   * - R31
     - The loop bench took V_Ctrl and the code from the model's equilibrium in band 0 but made
       its phase response, settling run and transistor runs in band 1.
     - blocker
     - One band a point, the one that the model's logic takes; the bench stops with both bands
       named where they differ.
     - ``loop`` and ``blocks`` logs at every point of the clean-clone CI run here of commit
       0fd8e4d, each of which says that the model's count, the logic and the runs took one band
       (doc/failures/loop-band-mismatch.md); ``make loop-sweep`` over five references at tt on
       the same commit (doc/loop_sweep.md), where at 196 MHz the bench made the runs again in the
       model's band.
   * - R32
     - The loop and blocks benches shared their block runs through a folder keyed by the corner
       and the sources, a cache between benches.
     - major
     - Each bench makes its own block runs.
     - ``benches/loop.py`` was read in full here after the change: the folder, its lock and its
       record are gone, and each bench logs its own runs' CPU time (doc/failures/ci-time.md).
   * - R33
     - At ss the phase response has no restoring zero, because a pulse of 0.6 to 0.75 of a period
       takes energy wherever it sits and the core runs slow while its amplitude recovers.
     - major
     - The short pulse of R30, with at most 30 % of the tank's energy taken at the lock point.
     - Open. With the short pulse the phase response at ss has slope 0.059 at 200 MHz and
       -0.034 at 192 MHz, a retard with a small phase-dependent part (PRC runs by hand on the
       2.4 pF core, doc/failures/inj-short-window-prc.md). ``inj`` row inj_hold at ss is
       measured again in the CI run.
   * - R34
     - The tank's amplitude follows the bias, 0.54 V at ss -40 C and 1.14 to 1.23 V at ff 105 C
       1.14 V.
     - major
     - The amplitude held by the bias over the corners and the crossings.
     - Open. A tail reference feeds the core (doc/failures/core-amplitude-follows-bias.md).
       ``vco`` by hand on the extracted core: 0.89 to 1.01 V at tt, 0.75 to 0.85 V at ss, 1.02 to
       1.17 V at ff; through ``benches/crossings.py vco``: 0.76 to 0.88 V at ss_cold, 0.97 to
       1.06 V at ff_hot, 0.82 to 0.94 V at ff_wcs, 0.94 to 1.04 V at ss_bcs.
   * - R35
     - With eight pump mirror fingers I_cp moved from 95 to 183 uA with the passives against the
       transistors, since a constant-gm current goes as 1 / R^2.
     - major
     - Hold I_cp R rather than I_cp.
     - None yet (open item bias-icp-crossings).
   * - R36
     - The sampler misses the phase response's zero by 3.7 to 85 ps and its polarity check
       fails at three of six points; at one reference inside the range its reading did not flip.
     - major
     - Check it again after R30, and read it differentially if it is not within 3 ps.
     - ``loop`` sampler_err_ps and prc_polarity_ok at every point of the clean-clone CI run here
       of commit 0fd8e4d: -22.99 to +13.21 ps, polarity 1 at every point, with the sweep run at
       the reference's rate (doc/failures/inj-sampler-rate.md), and over the reference in
       doc/loop_sweep.md. The pulse of R30 is not built yet, so the check after it is not made.
   * - R37
     - The settling run stopped with "Timestep too small" at node cp_en at a reference inside
       the range at tt.
     - major
     - A reference sweep of the loop bench at tt outside CI, every stopped run mended.
     - ``make loop-sweep`` on commit 0fd8e4d (doc/loop_sweep.md): no run stopped at 192 to 200 MHz;
       its misses are in doc/failures/loop-sweep-misses.md.
   * - R38
     - A hard short moves the zero to where the window ends and keeps under 10 % of the energy.
     - blocker
     - The window and the switch sized together for a partial collapse.
     - Open. PRC runs by hand print pulse_energy_pct and envelope_ring_pct: 17.8 to 47.9 % and
       -16.2 to +8.0 % at the six lock points, with slopes of -0.034 to 0.230 (2.4 pF core,
       doc/inj_sizing.md); a 10 um switch gave less energy and less slope together.
   * - R39
     - The pulse formed behind inj_en leaves the sampler without a clock in TRIM and on skipped
       pulses.
     - major
     - A matched copy of the last stage, enabled by smp_en, clocks the sampler.
     - Built (cells/inj_pulse.spice). Its sweep reads 1.50 and -0.23 ps at ff and two flips
       18 to 27 ps apart at ss and at tt 200 MHz, where no error is measured (PRC runs by hand,
       doc/failures/inj-sampler-copy-ss.md). Open.
   * - R40
     - At ss the switch conducts only while its gate is above V_b + V_th, 0 to 12 ps of a
       33 to 47 ps pulse.
     - major
     - A conduction window of 0.15 to 0.3 T formed at the gate by its last stage.
     - PRC runs by hand print conduction_ps: 39.6 to 41.0 ps at tt, 40.1 to 40.8 ps at ff and
       44.8 to 47.6 ps at ss, just over 0.3 T at the widest positions there (doc/inj_sizing.md).
       The crossings were not run. Open.
   * - R41
     - Near the voltage peak no divider counts through a pulse of the needed strength.
     - major
     - The row covers a quarter period either side of the zero; positions beyond are printed.
     - ``divider`` bench (row divider_through_pulse, with lost_edges_outside printed) by hand
       at tt on commit 20e42df with the new pulse: 0 within a quarter period, 6 beyond; at
       every corner in the CI run.
   * - R42
     - The skipped pulse of LOCKED doubles that period's drift, so m = 2 ps gives 4.1 to 6.2 ps
       of dj.
     - major
     - m within 1.9 ps at beta 1 and 1.3 ps at beta 1.3; the ten-cycle run includes a skipped
       pulse.
     - ``loop`` lock run with the fifth cycle's pulse skipped, dj read over it and the cycle after
       it, in the clean-clone CI run here of commit 0fd8e4d (3.30 and 3.63 ps at ss, 12.2 to
       179.3 ps at tt and ff, where the whole IP does not lock, R30); the model's phase step
       skips the same pulse.
   * - R43
     - Every phase response of the short window was retard-dominated, because the core turns the
       energy a pulse takes into frequency and its envelope overshoots after a hit.
     - blocker
     - The core's conversion at most 0.3 MHz per % at every lock point, the envelope back within
       10 % in 1 ns, and at least 0.63 rad each way at ss.
     - Open. The tail capacitor is 0.6 pF and the start-up envelope settles without a ring in
       scratch runs (doc/failures/core-envelope-squegging.md). ``vco`` prints the conversion with
       its sign. Before the knee bank it was 0.99 and 0.26 MHz per % at tt, 0.88 and 0.40 at ss,
       0.89 and 0.03 at ff (6.144 and 6.400 GHz, by hand; doc/failures/vco-unsettled-reads.md).
       A knee-bank core gave -0.017 and +0.093 at tt, +0.349 and +0.181 at ss and -0.377 and
       +0.197 at ff (by hand on commit f4b7858) and was taken back (doc/failures/core-ampm.md).
       The phase response's run at the zero prints the envelope's time constant after the pulse
       (envelope_tau_ns).
   * - R44
     - The retard after a pulse at the zero costs about its own size in dj.
     - major
     - At most 0.1 rad of retard after a pulse at the zero.
     - PRC runs by hand print prc_ampm_rad: 0.016 to 0.086 rad, and 0.168 rad at ss 192 MHz
       (2.4 pF core). Open.
   * - R45
     - The plan sized the pulse as if the primary were the whole tank; with the transformer the
       window as built (39.6 to 47.6 ps) is right, and what leaves the phase response
       retard-dominated is the branch's resistance and the core's conversion.
     - blocker
     - Window 0.2 to 0.3 T, the branch's on-resistance at most 40 Ohm at ss, the conversion at
       most 0.3 MHz per %.
     - Open. The ``blocks`` and ``inj`` benches print branch_on_ohm beside conduction_ps,
       pulse_energy_pct, envelope_ring_pct, prc_ampm_rad and both peaks from the run with a pulse
       at the zero. In the clean-clone CI run here of commit 148b1e0 the branch is 204.3 to
       868.6 Ohm at the six points and 648.2 Ohm in ``inj`` at ss. By hand on commit c93e1ef the
       branch is 727.5, 424.2 and 231.0 Ohm at ss,
       tt and ff, and 148.8 to 742.3 Ohm at three crossings, with no conduction at ss -40 C
       (doc/inj_sizing.md, doc/crossings.md; open item inj-branch). A bootstrapped gate on a
       scratch copy of the cell reached 110.5 Ohm at ss, and its inj_hold, the fifth attempt,
       read 0 MHz (doc/failures/inj-branch-strength.md). ``vco`` prints the conversion (open
       item core-ampm).
   * - R46
     - No budget alone reaches the advance side: the branch's resistance and the conversion are
       needed together.
     - major
     - Both budgets together, with the envelope as the core makes it.
     - Open, as R45: neither budget is met (open items inj-branch and core-ampm). With the
       scratch bootstrapped gate and the core's conversion unchanged, the curve at ss ran from
       +2.40 to -1.85 rad, a pulse at its interpolated zero took 69 % of the energy, and no
       detuning tried held (doc/failures/inj-branch-strength.md).
   * - R47
     - Two unmet stretch rows, iq_skew and flow_drc, stood in no printed list, because signoff
       does not fail a stretch row.
     - major
     - Every unmet figure, stretch rows too, stands in ``signoff/pending`` with its figure and
       run.
     - ``signoff/pending`` holds bacrys:spec:iq_skew and bacrys:spec:flow_drc with their
       figures from the clean-clone CI run here of commit 254c7b3; the list was read against
       that run's report for every row that misses.
   * - R48
     - CI took 95.5 minutes on a clean clone alone, against the 30-minute aim, 50 minutes at
       most and the 120 minutes past which nothing lands.
     - major
     - CI at most 50 minutes on a clean clone alone; each bench's CPU a point in a table, the
       whole run's wall time in the README.
     - Open. The README's table and doc/ci_time.md give the clean-clone CI runs here of
       commits c0fd1fb, 254c7b3 and 7f294db (137, 100 and 98 minutes); none is within 50
       minutes, and doc/ci_time.md gives why 50 minutes is out of reach under the project's
       rules (open item ci-time).
   * - R49
     - The clock path dies in the cold: at ss -40 C the converter gave no I clock in six of ten
       mismatch samples, and at ss with low-resistance passives the divide-by-2 does not divide
       a 0.8 V drive.
     - major
     - The converter and the divide-by-2 hold their budgets at the crossings; the gate bench at
       ss -40 C runs outside CI with its ten samples and is recorded.
     - Open. ``make crossings`` (doc/crossings.md) records both misses (open items
       cross-cml2cmos-ss_cold and cross-div2_cml-ss_bcs); the gate bench at ss -40 C was
       stopped before its last four samples finished.
   * - R50
     - The single-tank scan was optimistic for short windows on the transformer tank.
     - blocker
     - The transformer-tank scan and R45's budgets replace the first draft.
     - As R45. The scan with the measured window, branch and conversion at ss is in
       doc/failures/inj-branch-strength.md; the core's split was not refitted, since the core
       did not change.
   * - R51
     - The restoring zero moves with the window against the sampler's matched copy by about
       3 ps, more than the sampler's 1.5 ps.
     - major
     - The sampler's instant follows the window's centre, or the differential reading on
       skipped pulses.
     - Open. ``loop`` and ``blocks`` print sampler_err_ps at the six points and dj covers the
       skipped cycle, in the clean-clone CI run here of commit 254c7b3; the sampler's error
       is not within 1.5 ps at every point (open item inj-sampler). A second hold at the copy's
       fall, summed in the latch, was tried on a scratch copy of the cell and read no flip at
       ss, because the copy's gate is as weak as the switch's there
       (doc/failures/inj-sampler-copy-ss.md).
   * - R52
     - The divider row spans a quarter period either side of the zero, where a strong pulse takes
       most of the energy, so the divide-by-2 must count through a much smaller swing.
     - major
     - The row stays; the divide-by-2's sensitivity covers the amplitude that a pulse at the
       span's edge leaves, at every corner.
     - Partly. ``divider`` divider_through_pulse at tt, ss and ff in the clean-clone CI run
       here of commit 254c7b3 (pending at ss); no run makes the divide-by-2's sensitivity
       curve yet.
   * - R53
     - The loop and blocks benches each pay for the block runs, 342 to 456 CPU-minutes between
       them.
     - major
     - At most 400 CPU-minutes for the whole run, the block runs cut first.
     - Open. doc/ci_time.md gives the CPU of the clean-clone CI runs here of commits c0fd1fb,
       254c7b3 and 7f294db, bench by bench, and of 254c7b3 by kind of run; none is within 400
       minutes (855, 689 and 680), and the ten-cycle and settling runs, the gate's samples, the
       phase response's positions and the sampler's sweeps alone took 378 (open item ci-time).
   * - R54
     - The amplitude ceiling does not bound the pair's drain-gate voltage by itself.
     - minor
     - Any change of amplitude or gate bias keeps the core's stress row.
     - ``vco`` row vco_stress at tt, ss and ff in the clean-clone CI run here of commit
       254c7b3. The core's amplitude and gate bias did not change since; the gate above VDD was
       tried only on a scratch copy of the pulse generator, whose switch reaches the tank
       through the couplers.
   * - R55
     - dj was read against the tank's own fitted period, so a tank off frequency passed: at tt and
       200 MHz a ten-cycle run at 6.47 to 6.50 GHz read 1.07 ps against 4 ps.
     - blocker
     - dj is the time-interval error of the tank's crossings against a grid of T_ref/32 tied to
       each reference edge, each period's mean removed, folded over the counted periods.
     - ``measure`` known-answer cases tie_fast_1pct (47.96 ps), tie_slow_1pct, tie_half_cycle
       (74.5 ps), the sawtooth and offset cases and the failures without a reference
       (doc/failures/measure-tie-own-period.md); ``loop`` dj at every point in the clean-clone
       CI run here of commit d0e7936, read against the reference.
   * - R56
     - The ten-cycle runs did not start in lock at tt and ss: the feedback came 2.3 to 2.5 ns
       after the reference from the first cycle, and the pump moved 100 to 240 fC a cycle.
     - blocker
     - The feedback stages start in one state in every run, the free run's edges are moved by
       the fitted detuning, the reference edges are centred on their times, and a run whose
       first counted cycle lies more than 5 ps from the equilibrium's offset says so and gives
       no lock figures (doc/failures/loop-divider-start-state.md,
       loop-reference-half-edge.md).
     - ``loop`` prints every counted cycle's feedback beside the pump's charge, and
       tr_start_err_ps and tr_in_lock, in the clean-clone CI run here of commit d0e7936:
       every lock, early and step run at the six points started within 3.9 ps of the
       equilibrium (tr_in_lock 1), with tr_count 32 and tr_half_count 16 at tt and ff and
       correction_sign 1 everywhere; at ss the divider slips after the pulses (R30, R49).
   * - R57
     - At a reference where both bands reach 32 f_ref, the runs made in one band led the model's
       logic to the other, and the point gave no figure.
     - major
     - The band is decided once from both bands' free-running fits by the logic's count
       (``bacrys_model count``), with the other band where the counted one does not reach
       32 f_ref, and the refit keeps the mid-rail point that the count reads
       (doc/failures/loop-band-count-split.md).
     - ``make loop-sweep`` at tt on commit d0e7936 (doc/loop_sweep.md): five references, no
       stopped point, band 0 from 192 to 198 MHz and band 1 at 200 MHz; the ``loop`` bench at
       every point in the clean-clone CI run here of commit d0e7936, where the model's logic
       took the decided band at each.

Review of the injection budgets and the lock check
--------------------------------------------------

Commit c3561b3 was read again as a design review: the project's records, a clean-clone CI run,
the transformer-tank scan rerun on a finer grid, and the ``inj`` bench's lock runs on scratch
copies of the extracted core with the switch replaced by an ideal one (ss, qw = 12, band 0,
mid-rail V_Ctrl, 6.326 GHz free-running). R58 to R62 came from it. A reading of the plan with
those fixes taken in, checked against the scan (whose gain of 0.5 gives the plan's 40 Ohm, 36 ps
row exactly) and the loop bench's CI logs, added R63 to R67. The feedback's offset from the
reference on every cycle of the eighteen ten-cycle runs of a clean-clone CI run of c3561b3 added
R68.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R58
     - R45 quoted +1.10 rad of advance at 40 Ohm, 40 ps and 0.3 MHz per %, a point where the scan
       shows the tank emptied and the phase wrapping. With the energy left in place the advance is
       +0.47, +0.59, +0.72 and +0.87 rad at 30, 33, 36 and 38 ps (40 Ohm, 0.3 MHz per %), +0.35
       to +0.62 rad at 0.6 MHz per % and +0.54 rad at 60 Ohm and 36 ps, and from 40 ps on the tank
       is emptied. The window budget of 0.2 to 0.3 T admitted both ends.
     - blocker
     - The window, the branch and the conversion are budgeted together: window 34 to 37 ps and
       branch 35 to 40 Ohm at every corner and crossing (R64, R65), conversion at most 0.3 MHz
       per %. The scan's table marks the emptied points.
     - Open. The phase-response runs print conduction_ps (``loop`` bench at the six points,
       ``inj`` bench at ss) and branch_on_ohm (``inj`` at ss). ``vco`` prints the conversion with
       its sign at both lock points at tt, ss and ff, and ``benches/crossings.py vco`` at the four
       crossings. A knee-bank core (commit f4b7858) gave -0.017 and +0.093 MHz per % at tt,
       +0.349 and +0.181 at ss and -0.377 and +0.197 at ff (6.144 and 6.400 GHz, by hand), but
       the logic's band count failed with it at ff and 200 MHz, so it was taken back
       (doc/failures/core-ampm.md). None of the three budgets is met, and each stands in
       ``signoff/pending`` (items inj-conduction, inj-branch and core-ampm). ``inj`` row
       inj_hold is still 0 MHz.
   * - R59
     - The single-pulse curve does not settle the hold, and on the present core a strong branch
       alone does not hold the advance side. An ideal 40 Ohm switch for a flat 36 ps held none of
       +20, +10 and -20 MHz. At +10 MHz the phase walked 1 to 5 ps a period and slipped a tank
       cycle every 12 to 13 periods. At -20 MHz it still drifted 1 ps a period after 18 periods
       (3.46 ps over the last four), the amplitude just after each pulse falling from 0.90 to
       0.63 V and back at 0.86 V before the next. With the window that the product's gate gives
       an ideal switch (about 45 to 55 ps) nothing held. With 78 ps, -10 and -20 MHz held and +10
       and +20 MHz did not, the tank falling to 0.1 to 0.3 V after each pulse.
     - blocker
     - The core's conversion comes first, shown with an ideal 40 Ohm, 36 ps branch in a recorded
       study outside CI at +-10 and +-20 MHz, and the branch after it. The hold runs print the
       phase and amplitude of every period and run until their end state shows, never with a
       looser spread.
     - ``make study-ideal-branch`` (doc/ideal_branch_study.md, outside CI) runs the ``inj``
       bench's hold runs with an ideal 40 Ohm switch for a flat 36 ps at ss, qw = 12, +-10 and
       +-20 MHz, on the core of commit d852025 (the product's) and on the knee-bank core of
       commit f4b7858. Neither core held any of the four detunings, at mid-rail V_Ctrl or, for
       the knee-bank core, at its 6.144 GHz lock point (doc/failures/ideal-branch-hold.md). The ``inj`` bench's hold runs print the phase
       and the amplitudes before and after every pulse, start at the lock point that the phase
       response predicts, and call held only a run that has stopped moving and slipped no cycle.
   * - R60
     - The ``loop`` bench judged lock on the first counted cycle alone. Three of the six ten-cycle
       lock runs walked off after it (-26.8 to -111.5 ps in ten cycles at tt 200 MHz, about 70 ps
       at ss 192 MHz, a divider slip at ss 200 MHz), and their figures were still judged, so
       power and half_rate_count read as met at tt 200 MHz from a run not in lock.
     - major
     - A run is in lock only if every counted cycle is, with 32 tank cycles, 16 I-clock edges and
       the feedback within 5 ps of the equilibrium or at most 2 ps further from it than on the
       first cycle (the rule as revised by R63 and R68). A run not in lock gives no count, sign,
       dj, power or model figure, so those rows fail at that point and stand in the pending list.
     - The ``loop`` bench's in-lock check over every counted cycle prints each cycle's feedback
       offset, tank count, I-clock count and pump charge, and each run's verdict with its reason.
       It withholds the count, sign, dj, power and model-comparison figures of a run not in lock.
       At every CI point in the clean-clone CI run here of commit cf33222: none of the six lock runs was in lock (tt walks, ss 200 MHz
       slips, ff and ss 192 MHz settle 7.4 to 22.6 ps from their start), so cycle_count,
       half_rate_count, correction_sign, dj, power and the model rows have no figure and stand in
       the pending list with each run's walk.
   * - R61
     - The ``loop`` and ``blocks`` benches made the same block runs at the same six points, 127 of
       the 671 ngspice CPU-minutes of the clean-clone CI run of commit 7f294db, and no row read
       the second set. CI took 88 to 104 minutes against the 120-minute limit, and a later machine
       may have fewer cores.
     - major
     - One ``loop`` bench prints the model's rows from its own block runs (sixteen
       phase-response positions), and the locked limits read ftl_bw, ftl_pm, lock_time and
       relock_time from it.
     - The ``blocks`` bench is removed. The ``loop`` bench prints ftl_bw, ftl_pm, lock_time and
       relock_time from its own block runs (sixteen phase-response positions). The CPU table
       before and after, from the clean-clone CI run here of commit cf33222 and a clean-clone run
       here of commit c3561b3, is in the README and doc/ci_time.md: 557 to 480 ngspice
       CPU-minutes for the IP (13.8 % lower) and 82 to 72 minutes from start to end. The early
       run now counts ten cycles where it counted one, which took 25.0 of the minutes saved.
   * - R62
     - The README no longer opened with its table of results but sent the reader to the
       datasheet's rows, so a user opening the repository saw no figure.
     - minor
     - The README opens with what the IP is, its block diagram and a generated table giving each
       row's limit, worst figure, source, met or pending, and run.
     - The README opens with what the IP is, its block diagram and a table of every row, written
       by doc/datasheet_rows.py from signoff's report of the clean-clone CI run here of commit cf33222.
   * - R63
     - The first draft of the in-lock rule admitted a run relaxing on the tracking loop alone
       (about 1.1 ps a cycle after a 20 ps step) and, read against the wrong equilibrium, would
       reject every stepped run on its first cycles. A frequency-step run settles about 7 ps from
       the unstepped offset at beta 0.7.
     - major
     - The distance is taken from the equilibrium that the run's own step leads to, and must not
       grow by more than 2 ps a cycle and must end below its start. The check says that the run
       is in lock, not that injection holds it, which dj, the model rows and inj_hold judge.
     - As R68, whose rule replaces this one.
   * - R64
     - No open-loop pulse generator holds its window within 2 ps. The pulse as built spans 39.6
       to 47.6 ps over the corners, the product's gate gives an ideal switch 45 to 55 ps at ss,
       and a starved stage follows the bias's 1.9 times spread at the crossings. Within +-10 % of
       36.5 ps the window reaches 33 ps (+0.59 rad, short of 0.63) and 40 ps (emptied).
     - blocker
     - A window of 34 to 37 ps at every corner and crossing, reached by trimming or servoing its
       delay (for example set at calibration against the I and Q clocks, half an oscillator
       period apart), or the stage's measured spread shown inside the scan's holding region.
     - Open, not met. The conduction window is 39.6 to 53.2 ps where measured, and the switch
       does not conduct at ss -40 C (open items inj-conduction and the cross-inj items).
   * - R65
     - The branch had a ceiling at ss and no floor. Below 35 Ohm the tank empties at 36 to 37 ps
       (30 Ohm at 37 ps, 25 and 20 Ohm at 36 ps), and a switch sized for 38.5 Ohm at ss reads
       about 24.5 Ohm at ff bootstrapped and 15 Ohm widened. At 37 to 39 ps a pulse at the zero
       takes 31 to 32 % of the energy, over the 30 % row, and the +0.62 rad quoted at 0.6 MHz
       per % was an emptied point.
     - major
     - The branch at 35 to 40 Ohm and the window at 34 to 37 ps at every corner and crossing. The
       plan quotes +0.54 rad at 0.6 MHz per % and 36 ps.
     - Open, not met. The branch is 148.8 to 868.6 Ohm where measured (open items inj-branch and
       the cross-inj items).
   * - R66
     - With the model's rows read from the ``loop`` bench, a settling or transistor run that
       fails voids the model's rows at that point too, and a planted fault aimed at one of them
       would rerun six whole loop points.
     - minor
     - Accepted. A failed run is itself a listed miss, and no planted fault is aimed at the loop
       bench's rows. The fault that moves the model acts on the logic bench's row, which runs the
       model with the filter from its cell.
     - The three ``[[fault]]`` entries in ``signoff/bacrys.toml`` act on the logic bench's row
       logic_failures (two) and on the gate bench's row gate_runts (one), none on the ``loop``
       bench.
   * - R67
     - Counting tank cycles and I-clock edges between reference edges miscounts a correct stepped
       run when a crossing lies within the step's span of the edge (a crossing 8 ps after the
       edge with the reference 20 ps late counts 31 on cycle 1), at about a tenth of the points.
     - major
     - The counts are taken between boundaries placed half a tank period (for the I clock, one
       tank period) from the equilibrium's crossings.
     - The ``loop`` bench counts each cycle between boundaries half a tank period before the lock
       point's tank crossings (one tank period before the I clock's edges), with the ``measure``
       program's ``count --shift T --each`` and its known-answer tests. At every CI point in
       the clean-clone CI run here of commit cf33222.
   * - R68
     - The runs start at the model's equilibrium, but the transistors' lock point lies elsewhere.
       At ff the step runs settle 35 to 36 ps later than it (+11.2 to +28.0 ps at 200 MHz, the
       last cycles 0.2 ps apart, against the model's -7.4 ps, and up to +0.2 ps at 192 MHz
       against -35.1 ps), and the lock runs there still move 1.2 to 1.3 ps a cycle after ten
       cycles (-8.7 to +9.4 and -36.0 to -18.4 ps). At tt 200 MHz and ss 192 MHz the lock and
       step runs walk (to -111.4 and -124.7 ps), at ss 200 MHz the lock run slips, and at tt
       192 MHz the step run goes from -14.1 to +54.3 ps. R63's rule, read against the model's
       equilibrium, fails the ff runs that do settle, and its "ends below its start" fails a run
       that starts on its lock point and moves from 0.3 to 0.8 ps.
     - major
     - The lock run is in lock when every counted cycle counts 32 tank cycles and 16 I-clock
       edges, its last four cycles lie within 3 ps of each other (the hold row's rule) and its
       first within 5 ps of its last. Its last cycle is the transistors' lock point, and its
       distance from the model's equilibrium is printed as the equilibrium error, which the model
       rows and the start state must answer. A step or early run is in lock when every cycle
       counts right and its distance from that lock point grows by no more than 2 ps a cycle and
       ends below its start.
     - The ``loop`` bench applies this rule and prints the equilibrium error as tr_eq_err_ps, at
       every CI point in the clean-clone CI run here of commit cf33222: +6.9 and +6.5 ps at ff, -22.5 ps at ss 192 MHz, +49.7 and
       -59.5 ps at tt, where the lock runs walk, and -180.5 ps at ss 200 MHz, where the lock run
       slips (doc/failures/loop-ten-cycle-walk.md). The lock run starts at the model's equilibrium with no phase
       step and one skipped pulse, and the phase-step run has the reference 20 ps early for ten
       cycles. A phase-step or frequency-step run that starts within 5 ps of the lock point is
       also in lock if it stays within 5 ps of it (the lock run's own bound).
   * - R69
     - At ff, 1.26 V and 105 C the divide-by-2 rests balanced and its clocks stop.
     - blocker
     - Hold pairs as wide as the data pairs, 700 ohm loads on 15 tail units.
     - ``count`` row divider_count, ``make count-sweep``.
