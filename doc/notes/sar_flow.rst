SAR flow
========

The calibration SAR (``rtl/sar_cal.sv``) is taken from RTL to GDS on the
sky130hd standard cells by the stock OpenROAD-flow-scripts in ``$FLOW_HOME``.
``flow/sar_flow.py`` runs the flow with the design configuration
``flow/config.mk`` and the constraints ``flow/sar_cal.sdc``, then reads the
routed design's violations and its worst setup and hold slack at a slow and a
fast corner. Yosys reads the SystemVerilog through the flow's slang front end
(``SYNTH_HDL_FRONTEND = slang``, which calls the ``read_slang`` command built
into Yosys).

.. image:: ../figures/sar_layout.png
   :width: 400

The figure shows the routed block (li1 and metal1 to metal5). It is drawn from
the flow's final GDS by ``doc/plot_sar_layout.py``, which you run with KLayout's
Python (``$PYTHON_EXE doc/plot_sar_layout.py``) after the flow.

Running the flow
----------------

``make sar_flow`` runs the script into ``build/flow``. The bench ``sar_flow``
of ``signoff/santrimfilter.toml`` runs the same script inside its run folder
(``$SIGNOFF_DIR/flow``), and its three figures are judged by the rows
sar_route, sar_setup and sar_hold::

    make sar_flow
    signoff sim signoff/santrimfilter.toml sar_flow --out /tmp/flow-run

The script empties its work folder first, so every figure comes from the run
that prints it. The flow uses two threads (``NUM_CORES = 2``) and each timing
session one. Progress, the worst path of each check and the CPU time of the
tools go to stderr, and the three figures go to stdout:

======================= ===========================================================
Figure                  Read from
======================= ===========================================================
``violations``          the last violation count of detailed routing in its log,
                        which must agree with the entries of ``5_route_drc.rpt``,
                        plus the nets that ``check_antennas`` finds on ``6_final.odb``
``setup_slack_ns``      ``report_worst_slack -max``, the smaller of the two corners
``hold_slack_ns``       ``report_worst_slack -min``, the smaller of the two corners
======================= ===========================================================

A missing report, a count or slack that cannot be read, a timing check that
reports unconstrained or unclocked points, and a failed tool step all make the
script exit with an error and no figure. The readers are tested by
``tests/test_sar_flow.py`` on excerpts of real reports in
``tests/cases/sar_flow/``.

Settings
--------

======================== =============================== ================================================
Setting                  Value                           Reason
======================== =============================== ================================================
``CORE_UTILIZATION``     30%                             about 105 cells route cleanly in a 68 um die
``CORE_MARGIN``          4 um                            room for the pins
``PLACE_DENSITY``        0.55
``HOLD_SLACK_MARGIN``    0.2 ns                          covers the 5% derate of the timing check
``SETUP_SLACK_MARGIN``   0.5 ns
``NUM_CORES``            2                               set by the script
======================== =============================== ================================================

The constraints are the same for the flow and the timing check:

================================ =========================================================
Constraint                       Value
================================ =========================================================
clk                              50 ns (20 MHz), driven by sky130_fd_sc_hd__clkbuf_4,
                                 propagated after the clock tree is built
clock uncertainty                0.25 ns for setup, 0.10 ns for hold
comp, rst_n input delay          10 ns max, 1 ns min, driven by sky130_fd_sc_hd__buf_2
output delay (every output)      10 ns max, 0 ns min
output load                      50 fF
================================ =========================================================

Corners and timing
------------------

The flow is given ``CORNERS = slow fast`` and repairs setup and hold at both.

====== ================================ ==================================================
Corner Liberty                          Reason
====== ================================ ==================================================
slow   sky130_fd_sc_hd__ss_n40C_1v60    at 1.60 V the cells are slower cold than at 100 C
                                        (nand2_1 by about 26%, dfrtp_1 clock to Q by 4%),
                                        so the cold library bounds setup
fast   sky130_fd_sc_hd__ff_n40C_1v95    shortest delays, which bound hold
====== ================================ ==================================================

The slow library lies outside the filter's slow corners (-20 C and 85 C at
1.62 V). The kit has no library above 1.95 V, so the fast corner is 30 mV below
the filter's ff_cold supply of 1.98 V. The script times each corner in its own OpenROAD session
(``flow/sar_sta.tcl``), with that corner's Liberty, the final design
(``6_final.odb``), ``flow/sar_cal.sdc``, propagated clocks, the SPEF that the
flow's final stage extracts with OpenRCX (``6_final.spef``) and a derate of 5%
(``set_timing_derate -early 0.95 -late 1.05``). The flow extracts one nominal
RC corner, so both corners are timed on the same parasitics. The recovery and
removal checks of the asynchronous reset count as setup and hold.

Results
-------

From ``make sar_flow`` on the SAR with its rounding step, which meets all
three rows. The ``signoff sim`` bench was not rerun on it.

=================== ============ =========== ==========================================
Figure              Value        Limit       Set by
=================== ============ =========== ==========================================
violations          0            at most 0   0 DRC, 0 antenna (nets and pins)
setup_slack_ns      12.0336 ns   at least 0  slow, chop register to the chop output
hold_slack_ns       0.1868 ns    at least 0  fast, done register to itself
=================== ============ =========== ==========================================

====== ============ ===========
Corner Setup (ns)   Hold (ns)
====== ============ ===========
slow   12.0336      0.7969
fast   13.8749      0.1868
====== ============ ===========

The worst setup path is the half-cycle path from the falling-edge chop register
to its output port, which has half the period less the 10 ns output delay.
The worst hold path is a direct register-to-register step, here the hold of
``done``.

Yosys maps the RTL to 116 cells of 1290 um2, with 27 registers (the rounding
step adds ``rep_half`` and ``rounding``). The flow reports a design area of
1618 um2 at 40% utilization of the core. The tools used 152.3 s of CPU.

The five-step SAR gave 12.0266 ns of setup and 0.1785 ns of hold slack, with
87 cells of 1066 um2 after Yosys and 151 cells of 1351 um2 routed, without fill.

Notes on the RTL
----------------

The flow finds no fault in ``rtl/sar_cal.sv``. Synthesis reports no problem,
and every register and port is constrained. Two points need your attention:

* rst_n is asserted and released asynchronously, and the SAR has no reset
  synchroniser. The removal and recovery checks hold only if rst_n is released
  in step with clk within the input delays above, so the circuit that drives
  rst_n must release it from a register on clk.
* Yosys re-encodes the six states one-hot. The bit that no logic reads is
  removed, so the netlist has five state registers (state[0] to state[3] and
  state[5]). The routed netlist is not simulated by this flow.
