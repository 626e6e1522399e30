CPU time
========

The sign-off has a budget of 500 CPU-minutes for the whole of ``.ci/run``, faults included, with no
single ngspice run over 55 CPU-minutes, and ``.ci/run`` must end within 60 minutes of wall time on
8 cores (80 at most). ``ci_time`` on ``signoff/pending`` holds what is over.

The .ci/run of commit d1f10b7
-----------------------------

The ``.ci/run`` of commit d1f10b7 (the store of finished runs, below, and the model bench's faster
reads) on a clean clone with an empty HOME, on this machine's 8 cores with nothing else running, ended
with ``SIGNOFF OPEN`` and exit status 0, the three planted faults caught, in 109.9 minutes of wall time
and 753.9 CPU-minutes (``/usr/bin/time`` on ``bash .ci/run``): under the 120 minutes after which a landing
is refused, over the 80 minutes and the 500 CPU-minutes of the plan. The sign-off's benches took 5564 s
(92.7 minutes) and its faults 919 s (15.3 minutes); the build and tests before them about 2 minutes.
The loop and model benches' ngspice CPU is each run's own, from the bench's log; the rest was sampled
every 60 s with ``ps`` outside the project, so a run's last minute is missing from it.

.. list-table::
   :header-rows: 1
   :widths: 26 10 34 30

   * - Bench
     - Budget (CPU-min)
     - CPU (CPU-min)
     - Wall time
   * - ``loop`` at tt, slow and fast
     - 280
     - 97.3, 85.4 and 106.2: settling runs 2616, 2460 and 2868 s, ten-cycle runs 1913, 1515 and 2276 s,
       free-running runs 300 and 302, 243 and 244, and 373 and 385 s, and the agreement fits that the model bench had
       not made first
     - from 2 minutes; the settling runs from 6 to 7 minutes, ending 76, 74 and 80 minutes in, and the
       ten-cycle runs from 18, 16 and 21 minutes, ending 68, 59 and 76 minutes in
   * - ``model`` at tt, slow and fast
     - 40
     - fits 27.1, 32.0 and 22.0 (those that the loop bench had not made first), cases 51.1 in all
       (12 Icarus sessions)
     - from 2 minutes, ended 42, 45 and 37 minutes in
   * - ``tdc``, ten samples at slow
     - 70
     - 199.1 in all, 18.5 to 22.1 a sample
     - samples 1 and 2 from 2 to 37 minutes, 3 to 7 from 38 to 47 until 68 to 72, 8 to 10 from 68 to
       72 until 90
   * - ``dco``, ``logic``, ``divider``, ``pfd``, ``reference_dither``
     - 65 (with build and tests)
     - ``dco`` 25.7, ``divider`` 37.5, ``pfd`` 3.0, ``logic`` 0.3, ``reference_dither`` 0.1
     - ``dco`` from 73 to 84 minutes, ``divider`` from 78 to 94, ``pfd`` 83 to 86
   * - faults: ``fine_msb_units`` (the model bench at every corner, tt and slow side by side, then
       fast), ``pfd_clocks_crossed``, ``fll_sign``
     - 45
     - about 37 (sampled)
     - 919 s, from 95 to 109 minutes; the patched model bench read 0.851, 0.764 and 0.505 MHz, so
       ``bandwidth`` failed at fast
   * - Whole ``.ci/run``
     - 500
     - 753.9
     - 109.9 minutes

What 80 minutes needs
---------------------

With every core busy the CPU alone sets the wall time: 753.9 CPU-minutes on 8 cores are 94 minutes
before any wait. The run kept the cores busy until about 80 minutes in; after that the last converter
samples, the divider bench at slow and fast and the faults ran with cores idle. Half of the CPU is the
converter's: its ten samples (199 CPU-minutes), the three settling runs, whose points are the
converter's (see "The settling run" below; 132 CPU-minutes), and the model's boundary searches (about 40 over
the three corners). A conversion costs about 430 time points at slow whatever its slot, because the
lines run their whole length every conversion (``conversion_ns`` 3.6 ns at slow), and of the maximum
steps tried only 10 ps kept every predicted bin within 0.35 ps of a 5 ps run ("Converter samples alone"). In the first deck of the model bench's boundary search at fast (12 conversions of
``signoff sim signoff/avert.toml model --corner fast``, read from its raw file afterwards), the last sampler that
fired did so 0.36 ns after the later edge on average and done rose at 2.01 ns; of 282 points a conversion,
36 came before the last sampler fired, 171 from then until done and 67 after done. The cuts left are
therefore in the converter's design (lines that stop once the word is read, which by this count would leave
under half of the points) or in the number of conversions that the benches ask
for, and, for the model's cases (51 CPU-minutes, and again in the fault), in the cycles that the bench
steps event by event while the reference is present; none is made in this landing.

Stored runs
-----------

A finished ngspice run of a bench's own code is kept in ``build/runs`` (``benches/run_cache.py``) under a key
over all that it reads: the deck with every included file's text in place of the include, the
subcircuits of the cells netlist that the deck instantiates and every subcircuit under them, the
netlist's own top-level lines, ngspice's start-up file and ngspice's version. A run whose key is kept
takes the stored log and the files that its deck writes in place of a simulation, and its bench's log
names the run that made them. Decks that co-simulate the logic or read other files are never kept.
Two sets of runs come out twice in a sign-off:

- The loop bench's agreement fits are the model bench's fits at the same corner, without the start-up,
  restart and phase-noise runs. Their largest part is the converter's boundary search; in the ``.ci/run``
  of commit b88c212 they took about 920 s of CPU at fast, 15 CPU-minutes, beside the model bench's own.
- The model-row fault runs the model bench again at every corner in a copy of the project and its build
  with ``dco_core`` patched. Only the runs that instantiate ``dco_core`` simulate again there: the DCO's
  tuning, temperature and start-up runs, the code update and, at tt, the phase-noise runs. The converter, dither, bridge, modulator,
  noise, restart and release runs are taken from the store. At fast the model bench's fits took 1176 s of
  CPU, of which the runs that instantiate ``dco_core`` took 225 s (``signoff sim signoff/avert.toml model
  --corner fast`` on this landing, alone on the machine).

The same ``signoff sim`` run once more, with the store of the first, took every fit from the store,
went straight to the cases and printed the same figures to the last digit; so did a third, on the
last commit of this landing, whose two refactors of the store left its keys unchanged. In the ``.ci/run`` of commit
d1f10b7 (below) the loop and model benches at a corner each took the runs that the other had made
first (the loop bench's log names 11, 6 and 12 reused runs at tt, slow and fast), and gave the same
figures as the ``.ci/run`` of commit 42e1138, whose code had no store. The model-row fault's copy took
22 runs from the store at tt and simulated only the ``dco_core`` runs, the start-up run the longest
(148 s at tt).

Converter samples alone
-----------------------

One ``tdc`` sample's first pass, 38 conversion slots in 166.6 ns, took 599 and 609 s of ngspice's
analysis time with the deck of the ``.ci/run`` of commit b88c212 (sample 3 at slow), run by hand with
two to seven ngspice runs on the machine; its second pass took 488 s in that ``.ci/run``, so a sample
takes about 18 CPU-minutes whether the machine is loaded or not, and ten of them about 180, against the
plan's 70. ``.save`` of only the nodes that the deck reads took 599 s against 609 s. Truncated to 50 ns,
the same deck at a 5 ps maximum step placed each stage's predicted bin within 0.35 ps of the 10 ps runs,
and runs at 20 ps with ``trtol=1`` or ``trtol=3`` within 0.76 and 2.04 ps, for 9 and 40 % less analysis
time (212 s at 10 ps, 193 s and 128 s; 322 s at 5 ps). The step stays at 10 ps.

The .ci/run of commit b88c212
-----------------------------

The ``.ci/run`` of commit b88c212, whose code is that of commit 3a9fd20, was run on a clean clone with
an empty HOME on this machine's 8 cores, with nothing else running, and sampled every 30 s with
``ps`` outside the project (the CPU below is each process's own). It was stopped at 96
minutes, before the faults, because it could no longer end within the 80 minutes, and
because its model benches at tt and slow and its first two ``tdc`` samples had already been stopped at
the 45 minutes that their benches then allowed, so those rows had no figure (``doc/failures.md``,
"Sign-off time"). It gives no verdict; its times are these.

.. list-table::
   :header-rows: 1
   :widths: 26 10 34 30

   * - Bench
     - Budget (CPU-min)
     - CPU (CPU-min, ngspice and Icarus)
     - Wall time
   * - ``loop`` at tt, slow and fast
     - 280
     - 101.5, 96.5 and 114.2 (last samples before each ended)
     - from 2 minutes; ended 82.8, 78.3 and 86.4 minutes in
   * - ``model`` at tt, slow and fast
     - 40
     - fits 31.2, 35.3 and 23.4, then the cases (fast ended; tt and slow stopped in their cases)
     - from 3 minutes; fast ended at 47 minutes, tt and slow stopped at 48 minutes
   * - ``tdc``, samples 1 and 2
     - 70 (ten samples)
     - 17.5 and 17.7 when stopped
     - from 2 minutes, stopped at 47 minutes
   * - ``tdc``, samples 3 to 7
     - (within the 70 above)
     - 18.9 to 20.3
     - from 47 minutes, ended 73 to 74 minutes in
   * - ``tdc``, samples 8 to 10
     - (within the 70 above)
     - 20.8 to 21.3 when stopped
     - from 73 to 74 minutes, still running at 96 minutes
   * - ``dco`` at tt, slow and fast; ``logic``; ``divider`` at three corners; ``pfd``; ``reference_dither``
     - 65 (with build and tests)
     - ``dco`` 10.2, 12.4 and 10.2; ``logic`` 1.4; ``divider`` 8.9 to 10.8 when stopped; ``pfd`` 5.6; ``reference_dither`` under 0.1
     - ``dco`` from 74 to 79 minutes, ended 85 to 90 minutes in; ``logic`` 83 to 85; ``divider`` from 85 to 87, still running; ``pfd`` 88 to 94; ``reference_dither`` 95
   * - faults
     - 45
     - not reached
     - not reached

For the first 45 minutes the load average was 17.6 to 22.9 on 8 cores, so each run had about 38 % of
a core, and from 47 minutes about 10 to 12.

Attempts at the wall time in this landing
-----------------------------------------

The landing of commit 3a9fd20 passed its CI in 4845 s (80.8 minutes, the issues record; its bench
times were not kept), just over the 80 minutes. Three cuts were tried, each recorded with its
figures in ``doc/failures.md`` (section "Sign-off time"), and none is in this landing:

- The ``tdc`` bench at a 20 ps maximum step: a sample took 359 and 374 s against 584 and 616 s, but
  the bins moved by 1 to 2 ps, so the step stays at 10 ps.
- The model's cases in Verilator: a session took 66 s against 115 s in Icarus, but from the same
  fits the trimmed loop's bandwidth read 0.763 MHz against 1.118 MHz at fast, because the two
  simulators credit a code change to a cycle one apart and the gain calibration's result is decided
  by where a few words fall (``gain_trim``). The cases stay in Icarus.
- The model's fits on three workers and the converter's passes in up to four decks: alone at slow
  the model bench took 11.7 minutes against 16.2, but in the ``.ci/run`` of commit fb22e33 the
  extra threads, in the model bench and in the loop bench's agreement fits, put up to 40 threads on
  the 8 cores, and the three model benches and the first two ``tdc`` samples ran past their
  45-minute limits. The change was taken back (commit b88c212).

Where the wall time goes
------------------------

signoff starts eight runs at once, in the order of the rows, and another as each ends: first the loop
bench at three corners, the model bench at three and two ``tdc`` samples. The loop and model benches
each run several ngspice and Icarus processes of their own, so about 20 processes share the 8 cores
from the start. The loop bench's settling and ten-cycle runs are the longest chain, and with about a
third of a core each they end later than they would with a whole one; the single-threaded ``tdc``
samples wait for free slots, and three of them, with the block benches, start only after 70 minutes.
The planted faults run after every bench, and the model-row fault repeats the model bench at every
corner with the cores otherwise idle (22 minutes in the ``.ci/run`` of commit 42e1138).

The wall time is therefore set by how the runs share the cores as much as by their CPU in all. The
levers left, none tried yet: fewer processes beside the loop bench's chain in the first 45 minutes,
so that its runs and the first samples have whole cores; the order in which the runs take their
slots; and the CPU itself, where the ``tdc`` bench (ten samples of about 17 to 20 CPU-minutes each
under this load, against the plan's 70 for all ten), the model bench with its repeat in the fault
(about 30 to 40 CPU-minutes a corner, against 40 for all three) and the loop bench's agreement fits
(the converter's search again at every corner) are over their shares. A run that the machine's load
stretches past its bench's limit gives no figure, so the model and ``tdc`` benches now allow
75 minutes a run.

The .ci/run of commit 42e1138
-----------------------------

The table sets the plan's share of each bench beside the closing ``.ci/run`` of
commit 42e1138 on a clean clone with an empty HOME, which ended with ``SIGNOFF FAIL`` (a planted fault not caught, see ``doc/failures.md``) in
90.1 minutes of wall time and 581.0 CPU-minutes (``/usr/bin/time`` on ``bash .ci/run``), over both the
80 minutes and the 500 CPU-minutes. Nothing else ran on the machine. The command benches'
CPU below is the sum of the CPU that each ngspice run reports for itself; the cocotb sessions report
only their wall time, and ngspice under the deck benches reports only its elapsed time, so those
figures are upper bounds.

.. list-table::
   :header-rows: 1
   :widths: 22 10 30 38

   * - Bench
     - Budget (CPU-min)
     - Closing ``.ci/run`` (CPU-min)
     - Wall time and notes
   * - ``loop``: presets, reference path, lock point, settling and ten-cycle runs, agreement fits
     - 280
     - 225.5: 73.4 at tt, 70.3 at slow, 81.8 at fast
     - 54, 52 and 57 minutes; it starts first and its fast corner ends last of the benches but the
       divider, 57 minutes in. The agreement fits now run the converter's boundary search and the
       dither fit, which the model bench runs too
   * - ``model``: block fits, then the cases in four cocotb sessions
     - 40
     - ngspice 56.7 (19.8, 22.7 and 14.2; the converter's boundary search 627, 814 and 445 s of it)
     - 28, 30 and 25 minutes beside the loop and tdc benches; over its share (``model_cpu``)
   * - ``tdc``: ten mismatch samples at slow, conversions through zero in both signs
     - 70
     - at most 205.6 (ngspice's elapsed time, 826 to 1959 s a sample)
     - 14 to 33 minutes a sample, two at the start and the rest as slots freed, the last ending 64
       minutes in; about three times its share (``ci_time``)
   * - ``reference_dither``: four levels at each corner
     - none named
     - at most 1.2 (24 to 26 s a corner)
     - under a minute each
   * - ``dco``, ``divider``, ``pfd``, ``logic``, build and tests
     - 65
     - not reported by their runs
     - ``dco`` 5 to 7 minutes, ``divider`` 8 to 10, ``pfd`` 3, ``logic`` 1; build and tests about
       1.5 minutes
   * - faults: ``fine_msb_units`` (the ``model`` bench at every corner), ``pfd_clocks_crossed``
       (``pfd`` at fast), ``fll_sign`` (the smoke bench)
     - 45
     - ngspice 54.6 for the model-row fault (1179, 1283 and 812 s), and its cocotb sessions
     - 22.2 minutes, from 67 to 89 minutes into the run
   * - Whole ``.ci/run``
     - 500
     - 581.0
     - 90.1 minutes

Where the time of commit 42e1138 went
-------------------------------------

The benches of the sign-off took 67 minutes against 45 in the closing ``.ci/run`` of commit 47b7f03,
and the faults started only after them. The ``tdc`` bench's sweep through zero makes 36 conversions in
its first pass and about 20 in its second against 20 before, and one sample alone at slow took 637 to
706 s of CPU against 218 s (``signoff sim`` of two samples side by side on this landing); under the
load of the sign-off a sample took 826 to 1959 s. Reading the samplers by index, in place of a
``meas find`` for each of the 64 samplers of every conversion, saved about 9 %. The loop bench grew by
about 43 CPU-minutes over its three corners, because its agreement fits now run the converter's
boundary search of the model bench (words up to +15, 445 to 814 s a corner) and the dither fit. The
cuts for the next landing are the tdc bench's first pass and the loop bench's agreement fits.

Where the model bench's time went on the landing before
-------------------------------------------------------

Alone on the machine, the model bench of the landing before that one took 3.8 minutes of wall time
and 9.5 CPU-minutes at tt (``signoff sim signoff/avert.toml model --corner tt``): the block fits
191 s of CPU in about 2 minutes (the start-up run 85 s, the phase-noise runs 86 s, the converter
37 s, the code update 19 s), then the cases in four Icarus sessions of 50 to 83 s each. The cases
ran in a fifth of the time that the ``.ci/run`` of commit 4094dc1 gave them, so the machine's load,
not the simulator, set the model bench's 15 to 18 minutes there, and the levers were left alone.
The converter's boundary search and the restart fit of that landing added to the fits: the search took
349 to 648 s of CPU a corner in the ``.ci/run`` of commit 47b7f03 and the restart and release runs about 90 s.
With the other corners or other benches beside it, the model bench of that landing took 5 to 11
minutes of wall time at one corner in ``signoff sim`` runs while it was built.

The ``dco`` bench measures each code's period over six cycles in a 2.5 ns run, in place of ten
cycles in 3.5 ns, and gave the same three figures at tt to the digits printed (230 s of CPU alone on
the machine). The ``tdc`` bench spaces its conversions 4.3 ns apart, from when its lines were idle at
slow with 0.3 ns to spare, in place of 5 ns: at slow, nominal, 218 s of CPU and 9820 time points
against 241 s and 11601, with ``step_ps`` 8.11 ps against 8.10 ps.

Runs of earlier landings
========================

All times are CPU seconds of one ngspice process on one thread (``set num_threads=1``), on the
schematic, measured with the process's own resource usage (``benches/spice.py`` reads it for each
ngspice run of the loop bench and prints it with the run's number of time points; runs made by hand
were timed with ``/usr/bin/time``). The machine had 8 cores; runs shared them with other runs, which
stretches wall time and, when every core is busy, the CPU time too, by up to about 15 %.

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
     - ``.ci/run``, when the ``loop`` bench still ran the FLL
   * - The same two FLL runs, now the ``fll`` bench, outside CI, with the present logic
     - tt
     - 441 s and 1222 s, after the DCO fit (64 s and 132 s); 33 minutes of wall time
     - 116858 and 387511
     - ``make fll`` (``signoff sim signoff/avert.toml fll --corner tt``)
   * - Settling run with ``.option klu`` and two saved nodes; the loop stayed in Acquire (see below)
     - tt
     - 2865 s for 0.8 µs
     - 62129 (46 ms a point)
     - ``signoff sim signoff/avert.toml loop --corner tt``
   * - Ten-cycle run, every block as transistors
     - tt
     - 1786 s
     - 27617 (65 ms a point)
     - the same run
   * - Free-running runs for the presets, two of 10 ns each
     - tt
     - 302 s and 297 s
     - 4004 and 4052
     - the same run
   * - Whole ``loop`` bench at tt: the model stage (block fits 230 s of CPU, then the sampled model) beside the DCO fit (58 s and 103 s), then the settling run beside the chip runs
     - tt
     - 6025 s of CPU; 59.4 minutes of wall time with every core of the machine busy (the settling run, 3274 s of wall time, the longest)
     -
     - ``signoff sim signoff/avert.toml loop --corner tt``
   * - Whole ``loop`` bench at tt: the DCO fit (106 s), then the settling run, the FLL runs and the chip runs side by side
     - tt
     - about 6200 s of CPU; about 49 minutes of wall time (the DCO fit, 109 s, then the settling run, 2789 s, the longest of the runs side by side)
     -
     - ``.ci/run``
   * - Whole ``loop`` bench at fast with the bias started from the bandgap-alone levels and the PFD's clear: bias run 2 s, free-running runs 497 s and 488 s (4758 and 4847 points), settling run 4197 s (66078 points, 64 ms a point), ten-cycle run 3306 s (32180 points, 103 ms a point)
     - fast
     - about 9000 s of CPU; the settling run took 4308 s of wall time, the longest, with the three model benches and the logic bench beside it for 20 minutes
     -
     - ``signoff sim signoff/avert.toml loop --corner fast``
   * - ``model`` bench: block fits, then the sampled loop in two Icarus sessions
     - tt; slow; fast
     - fits 319 s, 342 s and 333 s of CPU; about 10 minutes of wall time each, the three side by side
     -
     - ``signoff sim signoff/avert.toml model --corner ...`` of this landing
   * - Whole ``loop`` bench at each corner, the settling run beside the free-running and ten-cycle runs
     - tt; slow; fast
     - settling 3634 s, 3347 s, 4025 s; ten-cycle 2342 s, 1837 s, 3041 s; the fast bench ended last, 110.5 minutes after the start of ``.ci/run``
     -
     - ``.ci/run`` of this landing on a clean clone: 110.5 minutes of wall time and 675 minutes of CPU on 8 cores, over the 90 minutes it should take (``ci_time`` on ``signoff/pending``)

The free-running runs at fast now start from a settled bias, and took 30 % more CPU than the 10 ns
runs of the previous ``.ci/run``, which started with the bias off. The ten-cycle run at fast took
18 % more CPU and 16 % more points than in that run, and the settling run 13 % more CPU. The cause of
the extra points was not looked into; a busy machine alone adds up to about 15 % of CPU.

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

The settling run
----------------

The settling run's CPU was measured on a 50 ns slice of its deck at tt (the first 7.5 reference
cycles from reset, with the reference 100 ps early), run by hand four ways from the same cells and
fitted table. Each slice took 3142 to 3147 time points, 2483 of them accepted, and about 4.2 Newton
iterations a point.

.. list-table::
   :header-rows: 1
   :widths: 40 14 16 14 16

   * - Slice of the settling deck
     - CPU
     - Device evaluation
     - Matrix solve
     - Memory
   * - As in CI before, default sparse solver
     - 171 s and 154 s
     - 151 s and 135 s
     - 3.5 s and 3.1 s
     - 185 MB
   * - ``.option klu``, as in the chip deck
     - 142 s
     - 136 s
     - 1.4 s
     -
   * - ``.option klu`` and ``.save`` of the two nodes the run writes
     - 149 s and 155 s
     - 131 s and 165 s
     - 1.4 s and 1.8 s
     - 106 MB
   * - ``.option klu method=gear``
     - 219 s
     - 203 s
     - 2.1 s
     - 106 MB

The PSP devices of the PFD and the TDC take about 90 % of the run, and the matrix solve about 2 %, so
KLU halves the solve but leaves the run's CPU within the spread that the busy machine gives (the two
runs of each deck differ by 10 %). Gear integration needs 35 % more iterations and is slower. The
points are set by the converter itself: four fifths of them fall in the 3.5 ns after each
reference edge, at a median step of 13 ps while the two lines run, so a longer maximum step would
save only the 25 or so points a cycle spent between conversions.

The settling deck now has ``.option klu`` like the chip deck, and saves only ``ref`` and
``clk_div``, which halves its memory. Its length stays 0.8 µs, 120 reference cycles. The slow
corner settles to within ±4 codes at cycle 43 and the lock window takes the 64 cycles after that,
107 in all, and the 13 cycles left over cover the converter's and the DCO's redesign, which move
the settling time. The levers left, a looser truncation tolerance or a longer step while the lines
run, would loosen the edge timing that the words measure, so neither was taken.

The transistor FLL
------------------

The FLL runs hold the bridge and the modulator as transistors for 104 µs in all and take about
28 minutes of CPU, so they left the ``loop`` bench and CI. The ``fll`` bench runs them, with
``make fll`` at tt. Its figures are from the schematic, with the DCO and dividers behavioural.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Run
   * - Setpoint read with the DCO at the target
     - 15420
     - ``make fll``, tt
   * - Error at the start
     - −1.50 %
     - the same run
   * - Last time outside ±0.5 %
     - 62.1 µs
     - the same run
   * - Error over the last 10 µs of the 80 µs run
     - −450 ppm
     - the same run

The first ``make fll`` ran before the logic compiled again and stopped where the behavioural clock
is built with the logic, after the setpoint run (361 s of CPU); it gave no figure.

The settling run of ``signoff sim signoff/avert.toml loop --corner tt`` with these changes gave no
lock: the logic stayed in Acquire (mode 1) with the fine code at its preset of 284, so the clock
stayed 136 ps late and every word was +23 or +24. The ten-cycle run of the same bench entered Lock
(mode 4) and moved the fine code from 290 to 301. The settling run's logic is built with the
behavioural clock under ``--timing``, and in that build the logic did not take the
``start_locked`` and gain fields that its wrapper forces from the input vector, although the
recorded inputs held them. Its 62129 points are more than the
50572 of a locked run, because every conversion ran 23 codes long.

CI as a whole
-------------

``.ci/run`` on a clean clone with an empty HOME took 67.5 minutes of wall time and 417 minutes of
CPU on 8 cores. The ``loop`` bench ran at the three corners side by side with the other benches;
the fast corner finished last.

Since then the transistor FLL runs, about 28 minutes of CPU at tt, have left CI for ``make fll``.
The ``loop`` bench at each corner now runs the model stage beside its DCO fit, and the ``model`` and
``logic`` benches have joined CI.

Block, model and logic benches
------------------------------

These are the benches that CI runs beside the ``loop`` bench, with the CPU time of their own runs on
the schematic. Each ngspice run uses one thread. The machine was loaded to about 10 on 8 cores while
they ran, which stretches the CPU time by up to about 15 %.

.. list-table::
   :header-rows: 1
   :widths: 44 14 24 18

   * - Bench
     - Corner
     - CPU
     - Run
   * - ``dco``: 128 codes of the tuning table
     - tt, slow, fast
     - 816 s, 828 s, 951 to 1003 s
     - ``make bench NAME=dco``; fast through ``benches/crossings.toml``
   * - ``tdc``: one conversion sweep, per sample
     - slow
     - 471 to 558 s a sample, 10 samples
     - ``signoff sim signoff/avert.toml tdc --corner slow --samples 10``
   * - ``reference_loss``: PFD and TDC as transistors, the logic under d_cosim
     - tt
     - about 195 s
     - ``make bench NAME=reference_loss CORNER=tt``
   * - ``model``: block fits (DCO, TDC, update, bridge, modulator, noise), two at a time
     - tt, slow, fast
     - 254 s (and 227 s for the DCO's phase noise at tt), 286 s, 281 s
     - ``signoff sim signoff/avert.toml model``
   * - ``model``: the sampled loop with the RTL in Icarus, two sessions side by side
     - tt
     - about 510 s, about 64 µs of CPU a clk_div cycle
     - ``model.evaluate`` on the hand parameters of ``tests/cases/model_tt_hand.json``, run outside signoff
   * - ``logic``: cocotb cases around the model, then the reset test
     - once
     - 76 s
     - ``signoff sim signoff/avert.toml logic --corner tt``

CI as a whole, with the model
-----------------------------

``.ci/run`` on a clean clone with an empty HOME, started at 22:52 UTC on 8 cores, ran at first beside
three hand runs of the ``loop`` bench and two of the ``model`` bench in other folders, which kept the
machine loaded to about 15 for its first 40 minutes; those were stopped at 23:32. The ``loop`` bench
was then listed third, and its runs started only after the ``dco`` and ``tdc`` runs had taken the
cores, about 37 minutes into CI, so it now comes first in ``signoff/avert.toml``.

.. list-table::
   :header-rows: 1
   :widths: 44 14 24 18

   * - Run in that CI
     - Corner
     - CPU
     - Points
   * - Settling run, the loop acting (0.8 µs)
     - tt, slow, fast
     - 3387 s, 3030 s, 3728 s
     - 60282, 55199, 66866
   * - Ten-cycle run
     - tt, slow, fast
     - 2233 s, 1751 s, 2795 s
     - 27617, 21776, 29897
   * - Free-running runs for the presets, two of 10 ns
     - tt, slow, fast
     - 341 and 340 s, 266 and 265 s, 368 and 374 s
     -
   * - Block fits for the agreement, two at a time
     - every corner
     - about 270 s
     -

That run took 6595 s (110 minutes) of wall time and failed, on ``lock_corners`` and ``stress`` at
fast (see ``signoff/pending``); ``signoff run`` itself took 6429 s. The ``loop`` bench at fast
finished last, its settling run 3969 s after it started. The 90-minute aim was not met: the hand
runs beside it and the late start of the ``loop`` bench account for part of the excess, and a run
with the ``loop`` bench listed first has not been made.

Shorter loop bench
------------------

The settling run now lasts 0.7 µs, 104 reference cycles, and fires its clock 35 ps earlier, so that its
step comes nearer to 100 ps. The DCO fit runs in three parts side by side, and the two free-running runs
run side by side. The ``loop`` bench at slow, run alone with ``signoff sim signoff/avert.toml loop
--corner slow`` beside three helpers' model runs (load about 8 on 8 cores), took 62 minutes of wall time.

.. list-table::
   :header-rows: 1
   :widths: 44 14 24 18

   * - Run
     - Corner
     - CPU
     - Points
   * - DCO fit, coarse and near the target, three parts each
     - slow
     - 29 to 31 s and 58 to 60 s a part (45 s and 84 s of wall time)
     -
   * - Free-running runs for the presets, side by side
     - slow
     - 292 s and 297 s (358 s of wall time)
     - 3064 and 3111
   * - Ten-cycle run
     - slow
     - 1854 s (2016 s of wall time)
     - 21713
   * - Settling run, 0.7 µs
     - slow
     - 2985 s (3243 s of wall time)
     - 49287 (60.6 ms a point)

The settling run at slow settled within four codes 36 cycles after the step, which leaves four cycles
to spare before the 64-cycle lock window; the first phase error was 119.5 ps and the agreement 5.59 %.

CI with the shorter loop bench
------------------------------

``.ci/run`` of commit 7fe9818 on a clean clone with an empty HOME, alone on the 8-core machine, took
88.7 minutes of wall time and 579 minutes of CPU, against 110.5 and 675 minutes for the previous
landing. The ``loop`` bench started 24 to 27 minutes in, after the ``model``, ``dco`` and ``tdc``
benches had taken the cores, and its fast corner finished last, 61 minutes later.

.. list-table::
   :header-rows: 1
   :widths: 44 14 24 18

   * - Run in that CI
     - Corner
     - CPU
     - Points
   * - Settling run, 0.7 µs
     - tt, slow, fast
     - 2761 s, 2625 s, 3051 s
     - 53972, 49287, 58127
   * - Ten-cycle run
     - tt, slow, fast
     - 2053 s, 1621 s, 2574 s
     - 27645, 21713, 32180
   * - Free-running runs for the presets, two side by side
     - tt, slow, fast
     - 324 and 327 s, 266 and 268 s, 430 and 426 s
     -
   * - ``model`` bench, block fits with the start-up run, then the cases in four sessions
     - tt, slow, fast
     - 12.5, 15.7 and 12.4 minutes of wall time
     -

Where CI spends its time
------------------------

``signoff run`` starts the benches in the order of the locked rows that use them, ``model`` (holdover),
``dco``, ``tdc`` (ten samples at slow), then ``loop`` (power), eight runs at a time, whatever the order
of ``[[bench]]`` in ``signoff/avert.toml``. In the ``.ci/run`` of commit 7fe9818 the ``loop`` bench
at tt, slow and fast therefore started at the 9th, 10th and 11th of those 16 runs to end, 22.6, 23.0 and
25.2 minutes in, and its settling run, 51 minutes of CPU at fast, set the end of the bench phase.
The planted faults then run after every bench, and a fault on a model row runs the ``model`` bench
again at every corner.

Three changes of this landing bear on that order, and none changes a figure:

* The ``model`` bench's start-up run, the longest of its fits, now takes the first free worker as soon
  as the coarse DCO run has found the bank, instead of queueing behind the bridge, modulator and noise
  runs. The ``model`` bench at slow, run alone with ``signoff sim signoff/avert.toml model --corner
  slow``, took 11.1 minutes of wall time and 22.8 minutes of CPU, the start-up run 442 s of it, with
  every figure equal to that of the previous landing's ``signoff sim`` runs.
* The ``loop`` bench starts the block fits for the agreement after the settling run, so that they do
  not slow its DCO fit, on which the settling run waits.
* A holdover chain whose loop fails to relock a third time stops (two restarts), so that a faulty part
  does not learn its setpoint again for every event. On a copy with the ``fine_msb_units`` fault the
  two chains had restarted six and five times and the ``model`` bench took 15.2 minutes at fast; with the
  stop it took 10.7 minutes, with the same bandwidth.

The converter's maximum step stays 10 ps. The ``tdc`` bench at slow without mismatch (``signoff sim
signoff/avert.toml tdc --corner slow --samples 0``) gave:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Maximum step
     - CPU
     - Widest bin
     - Note
   * - 5 ps
     - 997 s
     - 8.2 ps
     - bin 57
   * - 10 ps, as in CI
     - 585 s (11601 points, device evaluation 504 s)
     - 8.1 ps
     - bin 32
   * - 20 ps
     - 357 s
     - 9.4 ps
     - bin 48; the line taps' arrival times move by up to a few picoseconds

CI with the planted faults
--------------------------

``.ci/run`` of commit 4094dc1 on a clean clone with an empty HOME, alone on the 8-core machine, took
121.7 minutes of wall time and 700 minutes of CPU, and ended with SIGNOFF OPEN and every fault
caught. The spec check took 5610 s (93.5 minutes) and the faults 1562 s (26 minutes). Every figure
of the closed loop equals that of the ``.ci/run`` of commit 7fe9818, and every model figure that of
the ``signoff sim`` runs of commit 3cd2fce; each loop run made the same number of points, but the runs took up to 9 % more CPU a point (the settling run at
fast 55.8 ms against 52.5 ms) and the ``model`` bench's block fits 541, 829 and 587 s of CPU at tt,
slow and fast against 458, 676 and 420 s, so the same work ran slower on the machine that day.

.. list-table::
   :header-rows: 1
   :widths: 44 14 24 18

   * - Run in that CI
     - Corner
     - CPU
     - Points
   * - Settling run, 0.7 µs
     - tt, slow, fast
     - 2926 s, 2604 s, 3244 s
     - 53972, 49287, 58127
   * - Ten-cycle run
     - tt, slow, fast
     - 2093 s, 1675 s, 2767 s
     - 27645, 21713, 32180
   * - Free-running runs for the presets, two side by side
     - tt, slow, fast
     - 296 and 305 s, 234 and 240 s, 413 and 415 s
     -
   * - ``model`` bench, whole
     - tt, slow, fast
     - 16.5, 18.0 and 15.0 minutes of wall time
     -

The ``model`` benches ended 15.0 to 18.0 minutes after the spec check began, later than the 12.4 to
15.7 minutes of the run of commit 7fe9818, so the start-up run's earlier place did not shorten them
on a machine that every first run kept busy. The ``loop`` bench started 26.3, 27.7 and 27.9 minutes in
at tt, slow and fast; its settling run started 1.8, 3.6 and 3.9 minutes after the bench, against 4.3
minutes at fast before, and the fast bench ended last, 65.6 minutes after it started.

The faults ran after every bench. ``fll_sign`` took about 1.5 minutes and ``pfd_clocks_crossed`` 6.5
minutes. ``fine_msb_units`` ran the ``model`` bench on its patched copy at tt and slow at once, 13.8
minutes, and at fast only when tt had ended, another 12.2 minutes. That fault is therefore not entered
in the commit that follows: without it the faults take the ``pfd`` run, and the whole run is expected
near 102 minutes, which was not measured. The ``tdc`` bench's ten samples (about 10 minutes of CPU
each) and the ``model`` bench keep the ``loop`` bench from starting sooner; they are the levers left.
