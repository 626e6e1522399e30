CPU time of the closed-loop runs
================================

All times are CPU seconds of one ngspice process on one thread (``set num_threads=1``), on the
schematic, measured with the process's own resource usage (``benches/loop.py`` reads it for each
ngspice run and prints it with the run's number of time points). The machine had 8 cores; runs
shared them with other runs, which stretches wall time, not CPU time.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 14 26

   * - Run
     - Corner
     - CPU
     - Time points
     - Source
   * - ``tdc`` bench deck: 20 conversions in 107 ns, PFD and TDC (1033 transistors), ``.option klu``, maximum step 10 ps
     - slow, nominal
     - 452 s
     - 11090 (41 ms a point)
     - ``signoff sim signoff/avert.toml tdc --corner slow --samples 0``
   * - 20 ns slice of the whole loop: every analog block as transistors, the logic under d_cosim, reference present, 4 ps maximum step
     - tt
     - 456 s
     - 7849 (58 ms a point)
     - ``chip()`` deck of ``benches/loop.py``, run by hand for 20 ns from the preset codes
   * - Settling run, behavioural DCO and dividers, transistor PFD and TDC, logic under d_cosim
     - tt
     - 2999 s for 1.0 µs (150 cycles, 20 s a cycle)
     - 63391 (47 ms a point)
     - ``make loop`` (``signoff sim signoff/avert.toml loop --corner tt``); the bench now runs 0.8 µs, about 2400 s
   * - Ten-cycle run, every block as transistors
     - tt
     - 1607 s for 74 ns
     - 27659 (58 ms a point)
     - the ten-cycle deck of the same run, rerun by hand with ngspice after the bench's own run was stopped by mistake
   * - Free-running runs for the presets, two of 10 ns each
     - tt
     - 240 s and 237 s
     - 3993 and 4030
     - ``make loop``
   * - FLL run, bridge and modulator as transistors, 24 µs setpoint read and 80 µs from 1.5 % off
     - tt
     - 292 s and 1032 s
     - 116858 and 388189
     - ``make loop``
   * - Whole ``loop`` bench at tt: the DCO fit (106 s), then the settling run, the FLL runs and the chip runs side by side
     - tt
     - about 5000 s of CPU; about 50 minutes of wall time, the settling run being the longest
     -
     - ``make loop`` with the ten-cycle run above in place of the bench's own

The whole transistor loop
-------------------------

The 20 ns slice ran 7849 points, about 392 a nanosecond at the 4 ps maximum step that the tank
needs, at 58 ms a point. A 1.5 µs run at that rate is about 590,000 points and about 34,000 s, some
9.5 hours at tt on one thread, far over the 30 minutes a corner after which the specification lets
the settling run and the ten-cycle transistor run stand in. CI therefore runs those two at every
corner (the ``loop`` bench), and ``make loop-whole`` keeps the whole run as a make target. It has not
been run to its end; its result is not recorded yet and it stays on ``signoff/pending``.

Before the converter was redesigned, the same 20 ns slice with the first converter (2260
transistors) took 711 s for 7816 points (91 ms a point), and the settling run took about 17 s of
CPU per nanosecond; the second figure made a 1.5 µs settling run about seven hours long.
