Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation, and a second reading of the plan and the specification added six cases (R1 to R6 below). The first closed loop added F1 to F5, the revised plan G1 to G5, and the review of the model and corners M1 to M8, and the review of its revision N1 to N5 (N4 and N5 are in the table; the others come with the parts that answer them). This table keeps each finding with the case that fails, its severity, the fix in the design, and the test or run that covers it. A finding marked open names the part that will cover it; that part is not built yet and stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A binary bank search from the bridge keeps its wrong first decisions and ends several bank codes off within the 30 µs acquisition limit.
     - breaks acquisition
     - The setpoint is stored with its bank and fine codes. The FLL verifies the stored bank once per 64-bit window and steps it by one until the error is within half a step, then tunes the fine code. The fine range is three bank steps or more.
     - The ``acquire`` row with the model's cases one bank code off and at a bank edge: 0.101, 0.167 and 0.063 µs at tt, slow and fast (``signoff sim`` of the ``model`` bench on this landing), set by the DCO's start-up from the ``fit_startup`` run, since one bank code off still starts within 0.5 %. The FLL run of ``make fll`` (start 1.5 % off) exercises the bank steps at tt.
   * - 2
     - A 150 MHz reference sampled by the 150 MHz divided clock folds to the beat, so it can't be qualified.
     - breaks phase lock
     - A divide-by-16 prescaler of four flops on the reference, its MSB synchronised into clk_div; qualification counts clk_div cycles over 16 prescaler periods.
     - Built in ``prescaler`` and ``reference_monitor``; the logic smoke bench qualifies a 150 MHz reference, accepts one 5 % off and rejects one 10 % off. Open: the glitching-reference case of the logic bench, and the ``phase_lock`` row.
   * - 3
     - The divider held in reset by the clk_div logic stops the logic's only clock, and a restart straight from the reference gives the logic a cycle as short as 0.5 ns.
     - hangs the block
     - The restart lives in ``tspc_divider``: armed by ``align``, it holds clk_div low after a falling edge and restarts on the next reference edge, retimed at 2.4 GHz, so it only stretches a low phase.
     - The ``divider`` bench restarts at reference phases across a whole reference cycle and prints the shortest clk_div pulse, held to 3 ns by the project's ``restart_pulse`` row.
   * - 4
     - At the hand-over from Acquire the phase is anywhere in 6.67 ns, beyond the converter's range in most starts, and a saturated word froze the filter.
     - breaks phase lock
     - Every entry to Pull-in restarts the divider on a reference edge; saturated words drive the slew-limited P path and the I path until lock; freeze and loss act only in Lock.
     - Built in ``sequencer`` and ``loop_filter``; the smoke bench relocks after a 2 ns phase jump. Open: the ``phase_lock`` row over random initial phases.
   * - 5
     - A part with no setpoint aims the FLL at 4.0 or 5.9 GHz over the passives' corners and never locks.
     - breaks first lock
     - Bank search by counting clk_div against 16 prescaler periods when there is no valid setpoint.
     - Built in ``coarse_tune``; the smoke bench's new part 1.2 % fast locks through Coarse, and the model's ``new_part`` case runs at every corner.
   * - 6
     - A search can leave the target near one end of the fine range, and temperature drift then runs the fine code out in Lock.
     - breaks lock
     - In Lock the bank steps by one when the fine code comes within 32 codes of an end, and the fine code moves by the bank step's equivalent.
     - Built in ``dco_code``; the smoke bench checks the re-centring step. Open: the model's −40 to 125 °C ramp.
   * - 7
     - Decode, products, integrator, clamp and multiplexers in half a 150 MHz cycle fail setup at the slow corner.
     - breaks setup slack
     - Capture on the rising edge; the filter is pipelined, the proportional step reaches the code at edge n+3 and the integral step at n+5.
     - The logic's pre-layout timing run (``make -C logic timing``) and the smoke bench's latency case. Open: the ``setup_slack`` row of the flow.
   * - 8
     - A 13 ps nominal step at slow leaves 2 ps for mismatch, and the widest of 960 bins reaches 18 to 23 ps.
     - breaks TDC step
     - Lines of single inverters, about 6.4 ps a step at typical and 9.5 ps at slow (nominal, schematic, ``tdc`` bench), 64 codes per sign, samplers of equal set-up time for both edge directions, and a front end that steers each edge to its line so small widths are not compressed. The widest nominal bin at slow is 11.0 ps, 1 ps over the plan's 10 ps, which leaves 4 ps of the 15 ps limit for mismatch.
     - The ``tdc_step`` row, from the ``tdc`` bench at the slow corner with 10 mismatch samples. Not met yet: 14.2 to 16.0 ps under mismatch outside CI; on ``signoff/pending``.
   * - 9
     - The late last reference edge passes a full proportional step, and the freeze then holds a code 0.2 to 0.33 % off.
     - breaks holdover
     - The P path is limited to 0.1 % per update in every mode; on loss the codes return to an integral-path snapshot 16 to 31 updates old, stored with its bank.
     - Built in ``loop_filter`` and ``dco_code``; the smoke bench checks the P limit. Open: the model's holdover cases.
   * - 10
     - LV MOS capacitors and switches on the tank see up to 3.3 V against the card's 1.6 V.
     - device stress
     - Every bank and fine cell sits behind series cap_cmim and is biased from vdd; the core's cascode bases follow a third of the tank swing so no npn13G2 exceeds 1.6 V Vce.
     - The ``stress`` row: the smallest margin of any device voltage to its card limit over the ten-cycle transistor run, at every corner.
   * - 11
     - The whole transistor loop of about 3,000 devices takes hours per corner.
     - breaks the CI time
     - CPU time per time point was measured on the TDC deck and on a 20 ns slice of the loop, and the settling run and the ten-cycle transistor run stand in for the whole loop in CI.
     - ``doc/cpu_time.rst`` and the ``loop`` bench's recorded CPU times; the whole loop stays a make target.
   * - 12
     - Presets from the ``dco`` bench start the loop about 1200 ppm off, because the trapezoidal rule at a 4 ps step slows the tank.
     - breaks agreement
     - The preset codes and the fine gain come from free-running runs of the closed loop's own deck, with its integration options.
     - The ``loop`` bench (``preset_fine``, ``free_running_ghz``, ``fine_gain_khz``).
   * - 13
     - A setpoint written over SPI lands after enable, because the SPI slave runs from clk_div.
     - breaks acquisition
     - SPI and register file on sclk, reset only by the power-on reset.
     - Built in ``registers``; the smoke bench writes the codes with enable low and checks that a write with enable high is ignored. The ``logic`` bench's write-before-enable case runs, and ``logic_bench`` is not met yet (``signoff/pending``).
   * - 14
     - A 4-bit gain mantissa trims in 12.5 % steps.
     - degrades bandwidth
     - Gains are a 5-bit mantissa and a shift, so every step is at most 6.25 %.
     - Built in ``loop_filter``; the smoke bench checks the proportional term and integral slope. Open: the ``bandwidth`` row after gain trim.
   * - 15
     - The co-simulated logic draws no current, so the power figure leaves it out.
     - understates power
     - ``loop.power_mw`` adds OpenSTA's power of the synthesised logic, driven by the run's own port activity, to the supply currents.
     - The ``power`` row.
   * - R1
     - A reference that qualifies and then stops again during Pull-in leaves the loop on saturated words with no FLL, up to 5000 ppm off.
     - breaks holdover
     - Loss detection acts in Pull-in too; the sequencer returns to Acquire on the codes held at entry, slewed by the P limit.
     - Built in ``sequencer``; the model's ``loss_in_coarse`` and ``loss_in_pull_in`` cases and the smoke bench's loss cases check the state entered.
   * - R2
     - A missing reference edge gives no stop edge, so a converter that needs one gives no saturated word and the filter keeps integrating the last word.
     - breaks holdover
     - Inside the converter a start pulse that lasts longer than about 1.5 ns (beyond the 64-step range) launches the stop line in place of the missing edge, so every sampler still decides and ``done`` rises with a saturated word; the decoder also treats a PFD output still high at mid-cycle as saturated with that output's sign.
     - The smoke bench's still-high cases. Open: a short transistor run of PFD, converter and decoder in which the reference stops.
   * - R3
     - A qualification window of 256 ± 2 counts rejects a good reference whenever the DCO is more than 0.78 % off, as after a trim at another temperature or on a new part.
     - breaks phase lock
     - The window is 256 ± 16 counts (6.25 %) and the monitor keeps the count's offset for a bank correction before Pull-in.
     - Built in ``reference_monitor``; the smoke bench accepts 5 % off. Open: the bank correction by count (``coarse_tune``).
   * - R4
     - The reference stops while the divider is armed, the divider holds clk_div low, and the logic, which runs on clk_div, can never disarm it.
     - hangs the block
     - The divider restarts on its own after 64 cycles of its 2.4 GHz input with no reference edge and raises ``timeout``; the sequencer returns to Acquire.
     - The ``divider`` bench's restart with no reference; the smoke bench's timeout case.
   * - R5
     - Inside the zero bin the quantizer is not white; a limit cycle of one bin peak to peak gives about 2 ps rms against 1.5 ps.
     - breaks jitter
     - A known dither of half a step, alternating every cycle through the fine code and subtracted from the word, built in ``loop_filter`` and reset to off. The model's locked run uses both quantizers, and its limit cycle is one source of the jitter estimate.
     - The ``jitter`` row (model, tt); the smoke bench's dither case. The dither's 75 MHz sidebands are not measured yet, so it stays off, and the limit cycle then sets the estimate at 1.71 ps (model bench at tt, ``signoff/pending``).
   * - R6
     - A loss just after bank re-centring restores an old fine code with the new bank, a 0.35 % jump.
     - breaks holdover step
     - The integral-path snapshots store the bank beside the fine code, so a restore returns to a consistent pair, slewed by the P limit.
     - Built in ``dco_code``; the model's cases of a loss 1, 6, 11 and 16 cycles after a re-centring, each started from the corner's fits so that the bank moves inside −40 to 125 °C. In the ``model`` bench of this landing they relock at every corner; the period step reaches 0.604 % at slow in the loss 16 cycles after the re-centring (``holdover_step`` on ``signoff/pending``).
   * - F1
     - A 64-bit sinc² reading is good to about 930 ppm rms, so the FLL itself pushes a holdover past ±1000 ppm.
     - breaks holdover
     - A third-order decimator (boxcars of N/4, N/2 and N/4 bits) with the window chosen by mode: 64 bits for the bank check, 128 in Acquire, 256 for learning and Holdover, and a lower FLL gain in Holdover.
     - ``holdover`` and ``holdover_step`` from the ``model`` bench at every corner, with the modulator run bit by bit on the fitted transfer and noise; the smoke bench's Holdover case reads 256 bits with its own gain. Not met yet (``signoff/pending``).
   * - F2
     - The widest bin reaches 16 ps under mismatch at slow, and one conversion gave no ``done``.
     - breaks TDC step
     - Equal rising and falling steps, about 7.9 ps nominal at slow, lines sized for about 1 ps of bin spread. The lost conversion was a sign latch that could not decide on two near-equal edges; a fallback stop edge now ends every conversion, and a time-out also sets the sign.
     - ``tdc_step`` (10 samples at slow: 9.3 to 10.6 ps); the ``tdc`` bench fails on a missing ``done``; ``reference_loss`` bench (tt: saturated word of the right sign after the reference stops).
   * - F3
     - The fine varactors' node comes within 17 mV of the card's limit at fast.
     - breaks stress at a crossing
     - See ``doc/crossings.rst`` and ``doc/failures.md`` for the fine cell's change.
     - ``stress`` at every corner; the crossings in ``doc/crossings.rst``.
   * - F4
     - CI took 67.5 minutes before the model, the logic bench and the flow.
     - breaks landing
     - The transistor FLL runs left CI (``make fll``). The ``loop`` bench's model stage runs only the block fits and the phase step it needs for the agreement, and the model's rows come from the ``model`` bench.
     - The wall time of ``.ci/run`` in ``doc/cpu_time.rst``.
   * - F5
     - Holdover and Coarse had no state of their own, so the host could not tell a holdover from a cold start.
     - breaks the model's holdover cases
     - Coarse (2) and Holdover (5) are modes of their own in the status register.
     - The smoke bench's loss cases check the mode entered; the model's loss cases print the mode entered.
   * - G1
     - A restart after a dropout puts the P path at its 0.1 % limit, and the output peaks about 1270 ppm off.
     - breaks holdover
     - The first word after the restart is held as an offset and bled away one code every 32 updates; the P limit is 0.05 % of frequency with its change between updates limited as well, in codes of the measured fine gain.
     - The model's dropout cases of 10, 50 and 150 µs with restart errors across ±417 ps; the smoke bench's hitless-return case. With the restart taken from its own fit (M4), every relock starts from a saturated word, and ``holdover`` reads 6296, 4827 and 5623 ppm at tt, slow and fast (model bench of the ``.ci/run`` of commit 47b7f03); before that fit, on a model that started every relock within one 2.4 GHz period, the worst dropout read 929.3, 1077.5 and 972.9 ppm (``.ci/run`` of commit 4094dc1). The dropout chain stops after a third failure to relock, leaving the holdover rows without a figure; no clean run restarted it.
   * - G2
     - A second loss during Pull-in lets saturated words drive the DCO until the loss is confirmed.
     - breaks holdover
     - In Pull-in the freeze acts from the first unsaturated word; a loss in Pull-in after a holdover returns to Holdover on the entry codes.
     - The smoke bench's freeze and return-to-Holdover cases; the model's second-loss case.
   * - G3
     - Outside Lock nothing re-centres the fine code, so a stored code near an end strands Pull-in after a temperature change.
     - breaks phase lock
     - Re-centring acts in Acquire, Pull-in and Lock; the learned codes are held within half a bank step of mid-range.
     - The model's ``fine_low_end_cold``, ``fine_high_end_hot`` and ``reference_at_enable`` cases, now judged by the project's ``off_trim_lock`` row. After a restart for a reference out of range, Pull-in now lets saturated words drive the filter, and ``fine_high_end_hot`` locks at fast in 9.3 µs (model, hand run on the fits of the previous ``.ci/run``).
   * - G4
     - A reference that returns 0.5 % off qualifies and is followed for the rest of the holdover.
     - breaks holdover
     - In Holdover the returning reference qualifies against the held DCO over 256 prescaler periods within the holdover band.
     - The smoke bench (0.3 % off not qualified, 200 ppm qualified); the model's returning-reference cases.
   * - G5
     - The modulator's thermal noise had no source, so the holdover figures would rest on an assumption.
     - breaks holdover
     - The input-referred noise is estimated from .noise of the bridge and the first integrator in each chopper state, folded by the demodulation.
     - The ``model`` bench prints ``fit_modulator_noise_estimate_urad`` (468 µrad a bit at tt, an estimate) and uses it in the holdover cases.
   * - M1
     - The loop locks in the converter's bin around zero, about 14 ps at tt against a 5.9 ps step, and the ``tdc`` bench swept positive widths only, so ``tdc_step`` never measured that bin.
     - ``tdc_step`` counted met without its widest bin
     - The ``tdc`` bench converts from −40 to +170 ps in a first pass 6 ps apart and splits every bracket that holds a boundary of words −2 to +15 in a second pass (2 ps at the zero bin's edges, 3 ps elsewhere), at every sample, and prints ``zero_bin_ps``; ``step_ps`` includes it. Lock sits at word +10 (``lock_offset``, see N4). The sign path's devices were enlarged in three recorded attempts (``doc/failures.md``), which did not bring the zero bin within the row.
     - ``tdc_step`` at slow with ten samples in the ``.ci/run`` of commit 42e1138: 12.07 to 33.26 ps, seven samples over 15 ps, the zero bin 1.9 to 33.3 ps (schematic); on ``signoff/pending``. The model bench's ``fit_tdc_zero_bin_ps``: 20.3, 11.9 and 17.9 ps at tt, slow and fast, nominal.
   * - M2
     - The dither moved the fine code, so it modulated the ADC's clock at 75 MHz; with it off, the limit cycle gave 1.69 ps.
     - breaks ``jitter``
     - A ``reference_dither`` cell (the reference's kit buffer into the PFD with two MOS-capacitor loads switched by pass gates) delays the reference in four levels of about a quarter step each, after the prescaler's tap, from two pseudo-random bits of the logic (``dither_level``). The decoder adds each level back in quarter codes, the ``dither`` field resets to on, and the old dither on the fine code is removed.
     - The ``reference_dither`` bench and the project's ``dither_spacing`` row at every corner: levels 1.50, 3.01 and 4.56 ps at tt, 1.96, 3.97 and 5.97 ps at slow, 1.17, 2.32 and 3.45 ps at fast (schematic, ``.ci/run`` of commit 42e1138). ``jitter`` at tt with the dither on, 1.118 ps, met; ``spur`` −71.9, −68.8 and −83.4 dBc (model, the same run). The smoke bench checks the level's pipeline against a converter model that a one-cycle slip fails.
   * - M3
     - The P limit and the bank step in codes assume the typical 5.9 ps converter step.
     - breaks ``holdover_step`` at slow and the logic bench's ±40 % cases
     - Open: the converter's step measured by code density on a new part and the bank step fed forward; ``gain_trim`` and ``logic_bench`` stand on ``signoff/pending``.
     - Not yet covered; the logic bench's ±40 % cases print the misses.
   * - M4
     - A restart can leave the first word outside the converter's range, and the model timed the restart from the reference edge with no delay.
     - breaks ``holdover``
     - The model's half is built: the model bench fits the restart at each corner with decks of its own (``fit_restart``, four restarts across a 2.4 GHz period, and ``fit_release``, the PFD's release after align falls), and the model takes the delay and the release. The fit shows that every restarted rise comes 0.6 to 1.1 ns ahead of its reference edge, so every first word after a restart saturates (``doc/failures.md``). Open: the divider's restart and a second restart one cycle shorter or longer.
     - The model bench's ``fit_restart_delay_ns`` (5.547, 5.709 and 5.342 ns at tt, slow and fast in the ``.ci/run`` of commit 47b7f03) and the rows ``holdover``, ``holdover_step``, ``phase_lock`` and ``phase_relock`` at every corner, all on ``signoff/pending`` with their figures.
   * - M5
     - A fine-code carry from 255 to 256 shifts the output by 1.1 to 1.7 ps against 21 to 49 fs for one bit.
     - ``holdover_step``, ``spur``
     - Open: the fine drivers sized to their bits' loads; ``fine_carry`` stands on ``signoff/pending``.
     - The model bench's update fit prints ``fit_update_carry_step_fs`` at every corner.
   * - M6
     - The sign-off had no CPU budget, and the model-row fault was left out for time.
     - model-row fault left out; no room for the layout
     - The locked rows are listed longest bench first; the plan shares out 500 CPU-minutes; the model-row fault ``fine_msb_units`` is entered against ``bandwidth``; the ``dco`` bench measures six cycles a code and the ``tdc`` bench spaces its conversions 4.3 ns apart.
     - The wall time and CPU of ``.ci/run`` on a clean clone, bench by bench in ``doc/cpu_time.rst``: 59.0 minutes and 396.6 CPU-minutes for commit 47b7f03, all three faults caught. The ``model`` bench is over its share (``model_cpu`` on ``signoff/pending``).
   * - M7
     - ``phase_lock`` took the worst of every relock, outside its own condition.
     - the acquisition row read the relocks' figure
     - ``phase_lock`` takes the acquisitions with the stored setpoint loaded, no reference at enable and at the trim's temperature. The relocks after a holdover, the new part, the ramp and the acquisitions away from the trim have rows of their own in ``signoff/avert.toml`` (``phase_relock``, ``new_part_lock``, ``ramp_lock``, ``off_trim_lock``), held to the same 10 µs.
     - Those five rows print a figure at every corner in the ``.ci/run`` of commit 47b7f03, all missed because of the restart (M4); ``tests/test_model_harness.py`` checks which case feeds which row.
   * - M8
     - The model's quantizer was a uniform step, so its bin around zero was one step wide where the converter's is about 2.4 steps.
     - ``jitter`` and ``agreement`` rested on another converter
     - The model bench's converter fit finds the boundaries from the zero bin's negative edge to word +15 and the sign decision by conversions of the transistor PFD and TDC, the reference through the dither cell, at the corner, nominal: a 4 ps sweep refined to 1 ps at the zero bin's edges and Lock's bins. The model's converter takes that table, with uniform steps beyond it, and delays each reference edge by the fitted level that the logic drives.
     - ``tests/test_quantizer.py`` on a known table; ``jitter`` at tt (1.118 ps, met) and ``agreement`` at every corner (11.99, 13.12 and 6.93 %, met), in the ``.ci/run`` of commit 42e1138.
   * - N4
     - A half-step dither against a 14 ps bin around zero gives the same code for both dither states over the bin's middle, so a limit cycle of a few hundred cycles stays in the jitter band.
     - breaks ``jitter``
     - Lock sits 10 codes from zero (``lock_offset``, reset value 10), an offset that the filter subtracts from every unsaturated word, so the loop lives in ordinary vernier bins; the reference dither spans three quarters of a step in four levels, each added back in quarter codes. A saturated word enters the filter as ±64 codes without the offset, so that Pull-in slews equally fast either way (``doc/failures.md``).
     - ``jitter`` at tt with the model's converter taken from its own boundaries and the dither on: 1.118 ps, of which the locked pattern 1.083 ps, the converter's white quantization 0.262 ps and the dither's residual 0.007 ps (model bench of the ``.ci/run`` of commit 42e1138, an estimate). The ten-cycle runs aim their 100 ps step from the lock point.
   * - N5
     - The CPU budget named no cut, while the revision added conversions through zero, a converter fit, a restart fit and a dither bench.
     - CI past 80 minutes
     - Open. The plan names the cuts bench by bench. Kept: finished ngspice runs are stored under a key over all that they read (``benches/run_cache.py``), so the loop bench's agreement fits and the model-row fault's copy take the model bench's runs in place of simulating them again. Tried and not kept (``doc/failures.md``, "Sign-off time"): a 20 ps step in the ``tdc`` bench (the bins moved by 1 to 2 ps), the model's cases in Verilator (the trimmed loop's bandwidth moved from 1.118 to 0.763 MHz at fast) and more threads for the model's fits (the sign-off's runs passed their time limits). Half of the CPU is the converter's conversions, about 430 time points each at slow; ``ci_time`` stands on ``signoff/pending``.
     - The wall time and CPU of ``.ci/run`` on a clean clone, bench by bench in ``doc/cpu_time.rst``: the ``.ci/run`` of commit d1f10b7 took 109.9 minutes and 753.9 CPU-minutes with the three faults caught, under the 120 minutes after which a landing is refused and over the 80; ``tests/test_run_cache.py`` holds the store's key to the cells in use, the includes, the deck and the root.
