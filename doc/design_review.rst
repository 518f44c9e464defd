Design review
=============

The architecture plan was reviewed before any circuit was designed, by reviewers who had no part
in it and worked from the specification and the plan alone. A second reading of the plan added
cases S1 to S6. Each row gives the failing case, its severity, the fix taken into the plan and
the test or run that covers it. A run marked "not yet run" does not exist yet, so the finding is
not closed.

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
     - ``blocks`` rows ftl_bw and ftl_pm: not yet run (the model is not built). The behavioural
       closure deck (``benches/closure``) settles with the design values.
   * - R2
     - Trim with trial injection: injection pins the phase, so each bit is decided by noise and
       a residual of several LSB gives 7 to 29 ps of deterministic jitter.
     - blocker
     - Each bit is decided with injection off, by a sampler clocked by the pulse generator's
       drive while the loop settles at the trial code.
     - Logic bench with the neutral phase at +-10 and +-48 ps: not yet run. The sampler is in
       ``inj_pulse``; a transistor run showing ``late`` change sign at the right code is not yet
       run.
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
     - ``pump`` bench figure stop_dv_mv: 0.9, 7.4 and 6.9 mV at tt, ss and ff (schematic). At
       ss V_Ctrl moves up, which needs a look at the PFD's dynamic flip-flop. Model relock from
       that state: not yet run.
   * - R5
     - Loss of reference during BAND, TRIM or ACQ hangs a window or decides a bit from a stuck
       flag.
     - major
     - Loss detector in every state after BIAS, a time-out on every window, restart at BAND on a
       loss before LOCKED.
     - Logic bench with reference gaps of 30 ns, 150 ns and 10 us: not yet run.
   * - R6
     - ACQ exits on a frequency count, which cannot see phase, and on relock with the gate open
       the first pulses move an edge by up to 47 ps.
     - major
     - ACQ exits on the PFD's phase-window lock flag plus a settle time. The gate closes
       glitch-free on loss and reopens in GATE.
     - Model relock over a swept return phase and the ``gate`` bench runts row: not yet run.
       The lock flag is in ``pfd``.
   * - R7
     - At ss and 6.400 GHz band 0 tops out 30 MHz short, a 128-cycle count picks the wrong band,
       and LOCKED is flagged with V_Ctrl at a rail.
     - major
     - The band is verified by phase lock within 1.2 us and switched once. Unlock in LOCKED
       restarts at BAND, and ``cal_fail`` is raised when neither band locks.
     - Logic bench with the target 10, 20 and 40 MHz beyond band 0's edge: not yet run.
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
     - Design note fit with the known answer Omega(1, 0.76) = 0.754: not yet run. ``vco`` range
       rows at every corner.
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
     - ``inj`` row inj_hold: 4.4 MHz with beta 0.30 at ss, not met.
   * - R12
     - The varactors load vctl by 1.4 to 2.9 pF, which adds to C2, and with 3 pF planned the
       worst phase margin is 54.9 deg.
     - minor
     - C2 of 3 pF includes the varactors' load.
     - ``vco`` figure cvctl_pf: 0.46 to 0.53 pF, so C2 in ``lpf`` is 2.5 pF. ``blocks`` row ftl_pm:
       not yet run.
   * - S1
     - A band that misses the reference by 60 MHz makes the feedback slip, which sets ``miss``
       and reads as a lost reference, so start-up restarts at BAND for ever and never reaches
       the time-out or ``cal_fail``.
     - major
     - Before LOCKED the logic re-arms the missing-edge latch while its reference prescaler
       still counts, and only a stopped prescaler counts as loss. The logic bench gets a
       ``cal_fail`` case with the reference below both bands.
     - Logic bench: not yet run (the logic is not built).
   * - S2
     - The ten-cycle transistor run started at the model's equilibrium cannot show the
       deterministic jitter of the settled loop, since the loop moves V_Ctrl by only 0.16 mV in
       ten cycles while a settled discrepancy of 8 ps gives 7 ps of jitter.
     - major
     - The transistor run is repeated with V_Ctrl moved until the pump's mean net charge per
       reference cycle is zero, and dj is read from that run.
     - ``loop`` figure tr_net_charge_fc is printed, but the run is not yet repeated at the
       balanced V_Ctrl, so dj_ps is not yet the settled loop's. Listed as open.
   * - S3
     - The trim is set once at start-up, so a supply or temperature drift that moves the delay
       difference between the injection and feedback paths by 8 ps gives about 6 ps of jitter.
     - major
     - In LOCKED the logic samples the tank at each pulse and steps the trim one code on a
       sustained majority. A dj case trimmed at one temperature and supply and run at another is
       added.
     - Logic bench and the drift case: not yet run (the logic is not built).
   * - S4
     - TRIM needs six trials of 0.76 us but is budgeted for four, so lock takes 8.6 us when the
       first band is wrong.
     - major
     - The search checks one end only, compares each trial with it, and decides on 16 samples.
       The lock_time bench starts once in the wrong band and reports the slowest case.
     - ``blocks`` row lock_time: not yet run (the model is not built).
   * - S5
     - A second reference dropout during relock sends the logic from ACQ to BAND, so the gate
       opens at least 5.8 us after the final return.
     - major
     - A calibrated flag is kept. While it is set, a loss in ACQ, INJ or GATE returns to the
       held-band relock. The relock bench gets a double dropout.
     - ``blocks`` row relock_time with a double dropout: not yet run.
   * - S6
     - The I and Q gates each synchronise the enable on their own clock, so Q can open three
       quarters of a cycle before I and a burst can hold one more pulse on one clock.
     - major
     - The enable is synchronised once, launched on I's rising edge, and feeds both gates'
       final flops.
     - ``benches/blocks/run_blocks.py`` sweeps the enable over eight phases at tt and ss: no
       runt, no order error and equal I and Q pulse counts (schematic). ``gate`` bench: not yet
       run.
