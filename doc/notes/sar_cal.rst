Calibration SAR
===============

Design
------

``sar_cal`` sets the trim code with one successive-approximation search at
start-up and rounds it to the nearest code. It runs on the 20 MHz bench clock
and is co-simulated in the calibrate bench through ``sar_cal_cosim``. Every
output is a register, so nothing glitches into the replica switches or the
comparator.

The five bit steps keep each trial bit while the replica's swing exceeds the
threshold, so they end on the last code below the crossing. A sixth step then
compares the replica at that code with half a unit of replica capacitance
added (``rep_half``, one C1a unit a side, see the replica note). If the
replica still exceeds the threshold, the crossing lies more than half a step
above the code found, and the code is raised by one, never past 31. The
result is the code nearest the crossing, and the quantisation error is plus
or minus half a step at every code. The divider's threshold ratio is not
involved in the rounding.

Edges below are counted as rising edges of ``clk`` after ``rst_n`` rises,
edge 1 being the first. Each of the six steps takes four periods, so a
calibration takes 64 + 24 periods (4.4 us).

=============================== ==================================================
Edge                            Action
=============================== ==================================================
1                               ``cal_pd`` falls, ``rep_rst`` rises, the wait starts
65 + 4s (s = 0 to 5)            ``rep_rst`` falls, ``rep_int`` rises (window opens)
falling edge after 65 + 4s      ``chop`` rises (mid-window swap)
66 + 4s                         ``rep_int`` falls and ``strobe`` rises
68 + 4s (s = 0 to 4)            ``strobe`` falls, the trial bit takes ``comp``
falling edge after 68 + 4s      ``chop`` falls (steps 1 to 5)
84                              ``rep_half`` rises with ``rep_rst``
88                              the code is raised by one if ``comp`` is high and
                                the code is below 31, ``rep_half`` falls,
                                ``cal_pd`` and ``done`` rise
=============================== ==================================================

The first trial is 10000. At edge 68 + 4s of steps 1 to 4 the next lower bit
is set and ``rep_rst`` rises again, so the bank is reset for the period
before every window. At edge 84 the last bit is decided and the bank is reset
with the code found and ``rep_half`` high, so the half unit is reset together
with the bank. ``rep_half`` stays high through the rounding window and the
strobe, and falls only with ``done``, so the bank charge is not disturbed
while the comparator decides. The comparator output is read two periods
after the strobe, well after the comparator's 10 ns decision. Note that
``chop`` stays high after the sixth window, while the replica is powered down
and its bank is open.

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
``rep_half``          out       adds the replica's half-unit trial capacitor, high from edge 84 to 88
``cal_pd``            out       powers the replica cell and the comparator down, high in reset and after done
``done``              out       high once the code is held
===================== ========= ==============================================

=============== ====== ===============================================
Register        Bits   Function
=============== ====== ===============================================
``state``       3      WAIT, RESET, INTEGRATE, STROBE, DECIDE, HOLD
``wait_count``  6      periods of the wait, 0 to 63
``bit_index``   3      bit under trial, 4 down to 0
``rounding``    1      set for the sixth (rounding) step
=============== ====== ===============================================

Testbench
---------

``tests/sar/sar_bench.sv`` drives ``sar_cal`` against a calibration model
(``tests/sar/cal_model.sv``) with a 20 MHz clock. The model's replica
crosses the threshold at a chosen point X, given in hundredths of a code.
When ``strobe`` rises, the model samples ``code`` and ``rep_half`` and, 5 ns
later, sets ``comp`` high if the trial code, plus 0.5 while ``rep_half`` is
high, lies below X (more capacitance gives a lower swing). Its ``comp`` is
unknown (X) while ``cal_pd`` is high and until the first decision, and also
when ``rep_half`` is unknown at the strobe, so a SAR that reads ``comp``
outside a step ends on an unknown code.

The expected code of a crossing X is the nearest code, limited to 0 and 31,
with a crossing exactly half-way going down. The bit steps must try the
codes of a search that ends on the code below X (0 when X is below 0).

The testbench releases ``rst_n`` a quarter period after a rising edge and
records every output in each of the first 108 periods. ``chop`` is recorded in
both halves of each period. It then judges the record. These calibrations
are run:

* X = K + 0.30 and X = K + 0.70 for every code K from 0 to 31, which must end
  on K and on K + 1 (31 for K = 31);
* X = 12.45, 12.50 and 12.55 (just below, at and just above half a step, ending
  on 12, 12 and 13), 0.51 (1), 30.49 (30), 30.90 (31), -0.20 (0) and 33.00 (31);
* a comparator stuck low and one stuck high, which must end on 00000 and 11111;
* ``rst_n`` falling 10 ns after edge 30 (in the wait), 30 ns after edge 73
  (in window 3, after the chop), 5 ns after edge 67 (``strobe`` high) and
  30 ns after edge 85 (in the rounding window, ``rep_half`` high), each
  followed by a full calibration on another X.

For each calibration the testbench checks:

* ``rep_rst`` high and no window or strobe in periods 1 to 64, and the first
  window opening on edge 65;
* six windows, each exactly one period long, with ``rep_rst`` high in the
  period before it and low during it;
* ``chop`` low as the window opens and rising on the falling edge inside it,
  and never rising outside a window;
* ``strobe`` rising on the edge that closes each window, and six strobes in all;
* the trial code of each bit window, the code found in the rounding window,
  and the code held from the window to its strobe;
* ``rep_half`` high from the period before the rounding window until edge 88
  and low in every other period;
* ``cal_pd`` low from edge 1 until done, and ``done`` rising on edge 88
  together with ``cal_pd``, both then held;
* the expected code, held for 20 periods after done;
* every output other than ``chop`` changing only on a rising edge, and
  ``chop`` only on a falling edge;
* ``cal_pd`` high and ``done``, ``rep_int``, ``strobe``, ``chop`` and
  ``rep_half`` low 1 ns after ``rst_n`` falls, and again after four clock
  periods in reset.

Each failed check prints a line that begins with ``FAIL`` and names the
calibration. The last figure is ``errors``, the number of failed checks.

Reset test
----------

``tests/sar/sar_reset.sv`` starts the clock with ``rst_n`` unknown, pulls
``rst_n`` low at 10 ns and keeps ``comp`` unknown (X) while ``rst_n`` is low.
After ten clock periods it releases ``rst_n`` and runs one calibration on the
model (X = 22.60, so the search finds 22 and rounds to 23) to ``done`` and ten
periods beyond. At every clock edge, rising and falling, from the reset edge
on, it reads the value that each output held since the previous edge and
counts every unknown (X or Z) bit of ``code``, ``rep_rst``, ``rep_int``,
``chop``, ``strobe``, ``rep_half``, ``cal_pd`` and ``done``. Because the first
count is taken before any clock edge has acted in reset, a reset that is not
asynchronous shows up as unknowns. The figure is ``unknowns``. If ``done``
does not rise within 200 periods, the test prints why and ends without the
figure, so the row fails.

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

The figures below come from
``signoff sim signoff/santrimfilter.toml sar_bench sar_reset --out build/new/sar``
on the rounding search. The whole ``signoff run`` was not rerun.

========== ================= ====== ====================================
Row        Limit             Figure CPU time (user + system, by hand)
========== ================= ====== ====================================
sar_bench  0 errors          0      0.4 s (78 calibrations)
sar_reset  0 unknowns        0      0.2 s (214 clock edges)
========== ================= ====== ====================================

Every calibration ended on its expected code with ``done`` on edge 88.

Calibration with rounding
^^^^^^^^^^^^^^^^^^^^^^^^^

The whole circuit was calibrated with the rounding search by
``signoff sim signoff/santrimfilter.toml calibrate --corner CORNER --samples 0``
(schematic blocks with the drawn gm_cell extracted). The five-step figures at
tt come from the same command on the five-step search, and those at the
other corners from the last whole sign-off run in CI.

======== =============== =============== ================= =================
Corner   Five-step code  Rounding code   Five-step f3db    Rounding f3db
======== =============== =============== ================= =================
tt       12              12              10.032 MHz        10.032 MHz
ss_cold  4               5               9.781 MHz         9.503 MHz
ss_hot   2               2               10.157 MHz        10.157 MHz
ff_cold  27              27              9.943 MHz         9.943 MHz
======== =============== =============== ================= =================

The five mismatch samples of the row f3db_trimmed_mismatch
(``signoff sim signoff/santrimfilter.toml calibrate --corner tt --samples 5 -j 2``)
are the same dies as in the filter note's mismatch run, whose figures come
from the five-step search.

======== =============== =============== ================= =================
Sample   Five-step code  Rounding code   Five-step f3db    Rounding f3db
======== =============== =============== ================= =================
1        11              12              10.360 MHz        10.116 MHz
2        12              12              10.369 MHz        10.369 MHz
3        12              13              10.185 MHz        9.952 MHz
4        11              11              10.125 MHz        10.125 MHz
5        12              13              9.939 MHz         9.712 MHz
======== =============== =============== ================= =================

The row is met with 9.712 to 10.369 MHz. Three of the five dies round up,
and their mean moves from 10.196 to 10.055 MHz.

``done`` now rises at 4.462 us in the bench, 0.2 us later than before, and
every other figure of the bench at tt is unchanged. The bench simulates
5.65 us instead of 5.45 us, and its run at tt took 171 s of wall time against
138 s for the five-step search (with the SAR flow running beside it), inside
the plan's 5 minutes.

At ss_cold the replica still exceeded the threshold at code 4 with the half
unit added, so its crossing lies between 4.5 and 5, and the code was raised to
5. The filter at that crossing would sit between 9.503 and 9.642 MHz, so the
transistor circuit's systematic error at ss_cold is -3.6% to -5.0%, against
-1.08% in the model, whose crossing there is 3.68 (model note). The five-step
search hid this by ending a code below the crossing. The filter now lands at
9.503 MHz, 0.03% inside the 9.5 MHz limit of f3db_trimmed. The padding of the
filter nodes is to be re-centred on the new cell, and the threshold ratio and
the padding were left as they are here, so the ss_cold margin stays open until
then.

Most of that error was the comparator's. Its top-plate gates did not conduct
at ss_cold, so the stored offset drifted from decision to decision and the
comparator tripped 16 mV to 24 mV below the threshold in place (comparator note,
design failures). With lvt top-plate gates the calibrate bench at ss_cold
(schematic blocks, drawn gm_cell extracted) ends on code 3 at 9.715 MHz, and
the other corners keep their codes (tt 11, ss_hot 1, ff_cold 26).

Planted fault
-------------

``tests/faults/sar_chop_on_rising_edge.patch`` clocks the ``chop`` register
on the rising edge. ``chop`` then stays low through every window and rises
on its closing edge, so the replica cell's offset is no longer cancelled.
The patch was regenerated for the rounding search. Applied to a copy of the
RTL (``git apply --check`` passes with no offset), it makes sar_bench report
1341 errors through ``tests/sar/run.py bench``. On the five-step search,
``signoff run signoff/santrimfilter.toml --only faults`` caught it on
sar_bench with 523 errors. That check was not rerun here, because it first
runs every row of the specification on a clean copy.
