Calibration SAR
===============

Design
------

``sar_cal`` sets the trim code with one successive-approximation search at
start-up. It runs on the 20 MHz bench clock and is co-simulated in the
calibrate bench through ``sar_cal_cosim``. Every output is a register, so
nothing glitches into the replica switches or the comparator.

Edges below are counted as rising edges of ``clk`` after ``rst_n`` rises,
edge 1 being the first. Each of the five steps takes four periods.

=============================== ==================================================
Edge                            Action
=============================== ==================================================
1                               ``cal_pd`` falls, ``rep_rst`` rises, the wait starts
65 + 4s (s = 0 to 4)            ``rep_rst`` falls, ``rep_int`` rises (window opens)
falling edge after 65 + 4s      ``chop`` rises (mid-window swap)
66 + 4s                         ``rep_int`` falls and ``strobe`` rises
68 + 4s                         ``strobe`` falls, the trial bit takes ``comp``
falling edge after 68 + 4s      ``chop`` falls (steps 1 to 4)
84                              last bit set, ``cal_pd`` and ``done`` rise
=============================== ==================================================

The first trial is 10000. At edge 68 + 4s of steps 1 to 4 the next lower bit
is set and ``rep_rst`` rises again, so the bank is reset for the period
before every window. The comparator output is read two periods after the
strobe, well after the comparator's 10 ns decision. Note that ``chop``
stays high after the fifth window, while the replica is powered down and its
bank is open.

``rst_n`` low resets every register at once, whatever the clock does. The
SAR has no reset synchroniser, so ``rst_n`` must rise away from a rising
clock edge.

===================== ========= ==============================================
Port                  Direction Function
===================== ========= ==============================================
``clk``               in        20 MHz bench clock
``rst_n``             in        low holds the SAR in reset, rising starts a calibration
``comp``              in        comparator, high when the replica is above the threshold
``code[4:0]``         out       trim code of every bank, 10000 in reset
``rep_rst``           out       replica bank reset
``rep_int``           out       integration window, one period
``chop``              out       swaps the replica cell's input and output
``strobe``            out       comparator strobe, rising on the closing edge
``cal_pd``            out       powers the replica cell and the comparator down, high in reset and after done
``done``              out       high once the code is held
===================== ========= ==============================================

=============== ====== ===============================================
Register        Bits   Function
=============== ====== ===============================================
``state``       3      WAIT, RESET, INTEGRATE, STROBE, DECIDE, HOLD
``wait_count``  6      periods of the wait, 0 to 63
``bit_index``   3      bit under trial, 4 down to 0
=============== ====== ===============================================

Testbench
---------

``tests/sar/sar_bench.sv`` drives ``sar_cal`` against a calibration model
(``tests/sar/cal_model.sv``) with a 20 MHz clock. The model's replica
crosses the threshold at a chosen code K. When ``strobe`` rises, the model
samples ``code`` and, 5 ns later, sets ``comp`` high if the trial code is at
most K (more capacitance gives a lower swing). Its ``comp`` is unknown (X)
while ``cal_pd`` is high and until the first decision, so a SAR that reads
``comp`` outside a step ends on an unknown code.

The testbench releases ``rst_n`` a quarter period after a rising edge and
records every output in each of the first 104 periods. ``chop`` is recorded in
both halves of each period. It then judges the record. These calibrations
are run:

* every crossing K from 0 to 31 (K = 0 never trips, K = 31 always trips);
* a comparator stuck low and one stuck high, which must end on 00000 and 11111;
* ``rst_n`` falling 10 ns after edge 30 (in the wait), 30 ns after edge 73
  (in window 3, after the chop) and 5 ns after edge 67 (``strobe`` high),
  each followed by a full calibration on another K.

For each calibration the testbench checks:

* ``rep_rst`` high and no window or strobe in periods 1 to 64, and the first
  window opening on edge 65;
* five windows, each exactly one period long, with ``rep_rst`` high in the
  period before it and low during it;
* ``chop`` low as the window opens and rising on the falling edge inside it,
  and never rising outside a window;
* ``strobe`` rising on the edge that closes each window, and five strobes in all;
* the trial code of each window, and the code held from the window to its strobe;
* ``cal_pd`` low from edge 1 until done, and ``done`` rising on edge 84
  together with ``cal_pd``, both then held;
* the final code K, held for 20 periods after done;
* every output other than ``chop`` changing only on a rising edge, and
  ``chop`` only on a falling edge;
* ``cal_pd`` high and ``done``, ``rep_int``, ``strobe`` and ``chop`` low
  1 ns after ``rst_n`` falls, and again after four clock periods in reset.

Each failed check prints a line that begins with ``FAIL`` and names the
calibration. The last figure is ``errors``, the number of failed checks.

Reset test
----------

``tests/sar/sar_reset.sv`` starts the clock with ``rst_n`` unknown, pulls
``rst_n`` low at 10 ns and keeps ``comp`` unknown (X) while ``rst_n`` is low.
After ten clock periods it releases ``rst_n`` and runs one calibration on
the model (K = 10110) to ``done`` and ten periods beyond. At every clock
edge, rising and falling, from the reset edge on, it reads the value that
each output held since the previous edge and counts every unknown (X or Z)
bit of ``code``, ``rep_rst``, ``rep_int``, ``chop``, ``strobe``, ``cal_pd``
and ``done``. Because the first count is taken before any clock edge has
acted in reset, a reset that is not asynchronous shows up as unknowns. The
figure is ``unknowns``. If ``done`` does not rise within 200 periods, the
test prints why and ends without the figure, so the row fails.

Running
-------

``tests/sar/run.py`` compiles a testbench with the model and
``rtl/sar_cal.sv`` in Icarus (``iverilog -g2012``) and runs it in ``vvp``.
It passes the simulation's output through and reports its progress on
stderr. It exits non-zero when the compile or the simulation fails or the
figure line is missing, and exits 0 with failed checks counted, since the
row judges the figure. It works in ``$SIGNOFF_DIR``, or in ``build/sar/``
when you run it by hand::

    python3 tests/sar/run.py bench
    python3 tests/sar/run.py reset
    signoff sim signoff/santrimfilter.toml sar_bench --out /tmp/sar-bench
    signoff sim signoff/santrimfilter.toml sar_reset --out /tmp/sar-reset

``tests/test_sar_run.py`` tests the runner's figure reading and its exit
status on a missing figure, a garbled one, a failed compile and a failed run,
with the small cases in ``tests/cases/sar_run/``.

Results
-------

The figures below come from the two ``signoff sim`` commands above. The whole
``signoff run`` of the configuration in CI on 2026-12-24 gave the same 0 errors
and 0 unknowns, and caught the planted fault below.

========== ================= ====== ==============================
Row        Limit             Figure CPU time (user + system)
========== ================= ====== ==============================
sar_bench  0 errors          0      1.6 s (37 calibrations)
sar_reset  0 unknowns        0      1.3 s (206 clock edges)
========== ================= ====== ==============================

Every calibration ended on its expected code with ``done`` on edge 84.

Planted fault
-------------

``tests/faults/sar_chop_on_rising_edge.patch`` clocks the ``chop`` register
on the rising edge. ``chop`` then stays low through every window and rises
on its closing edge, so the replica cell's offset is no longer cancelled.
``signoff run signoff/santrimfilter.toml --only faults`` caught it on
sar_bench with 523 errors. Run alone, that check first runs every row of the
specification on a clean copy, so it is not a quick run.
