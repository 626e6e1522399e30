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
     - 2450 s for 0.8 µs (120 cycles, 20 s a cycle); 2336 s at slow, 2735 s at fast
     - 50572 (48 ms a point)
     - ``.ci/run`` (``signoff run``, ``loop`` bench); ``make loop`` with a 1.0 µs run took 2999 s for 63391 points
   * - Ten-cycle run, every block as transistors
     - tt
     - 1739 s for 74 ns; 1365 s at slow, 2110 s at fast
     - 27659 (63 ms a point)
     - ``.ci/run``
   * - Free-running runs for the presets, two of 10 ns each
     - tt
     - 253 s and 250 s
     - 3993 and 4030
     - ``.ci/run``
   * - FLL run, bridge and modulator as transistors, 24 µs setpoint read and 80 µs from 1.5 % off
     - tt
     - 331 s and 1071 s
     - 116858 and 388189
     - ``.ci/run``
   * - Whole ``loop`` bench at tt: the DCO fit (106 s), then the settling run, the FLL runs and the chip runs side by side
     - tt
     - about 6200 s of CPU; about 49 minutes of wall time (the DCO fit, 109 s, then the settling run, 2789 s, the longest of the runs side by side)
     -
     - ``.ci/run``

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

CI as a whole
-------------

``.ci/run`` on a clean clone with an empty HOME took 67.5 minutes of wall time and 417 minutes of
CPU on 8 cores. The ``loop`` bench ran at the three corners side by side with the other benches;
the fast corner finished last.
