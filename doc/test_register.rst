Test register
=============

ldd_treg (``rtl/ldd_treg.sv``) is the serial register through which a
production tester sets the macro's test modes. It is an 8-bit shift register
clocked on the rising edge of TCK, followed by a 4-bit update register that
drives the test pins of the core. Data shift in while SHIFT is high and reach
the outputs only when UPDATE is high at an edge, so the outputs hold still
during a shift. RST_N clears both registers asynchronously, which selects
normal operation.

Ports
-----

========= ========= ===================================================
Port      Direction Function
========= ========= ===================================================
TCK       input     test clock, 50 MHz, rising edge active
RST_N     input     asynchronous reset, active low
SHIFT     input     shifts SDI in at each rising edge of TCK
UPDATE    input     copies bits 3 to 0 to the outputs at a rising edge
SDI       input     serial data in
SDO       output    serial data out, bit 7 of the shift register
FORCE_EN  output    forces the laser data to FORCE_VAL
FORCE_VAL output    forced data level
PE_OFF    output    disables pre-emphasis
REP_EN    output    routes the replica current to ATEST
========= ========= ===================================================

Register map
------------

=== ========= =========== ===========================================
Bit Name      Reset value Function
=== ========= =========== ===========================================
0   FORCE_EN  0           data forced to FORCE_VAL when 1
1   FORCE_VAL 0           level of the forced data
2   PE_OFF    0           pre-emphasis off when 1
3   REP_EN    0           replica current on ATEST when 1
4-7 spare     0           shifted through, drive nothing
=== ========= =========== ===========================================

After reset no data are forced, pre-emphasis is on and the replica is off.

Shift and update
----------------

A word is sent bit 7 first. Each rising edge of TCK with SHIFT high moves the
register one place toward bit 7 and loads SDI into bit 0, so the first bit
sent lands in bit 7 after eight edges. SDO shows bit 7 and changes just after
the edge, so the previous contents come out on SDO, bit 7 first, while a new
word goes in. A shift of more than eight edges keeps the last eight bits.

A rising edge with UPDATE high copies bits 3 to 0 to the update register.
When SHIFT is also high at that edge, the copy takes the contents ahead of
that edge's shift. An edge with neither SHIFT nor UPDATE high changes
nothing. To force the data high, for example, the tester shifts in 0x03 in
eight edges with SHIFT high and then gives one edge with UPDATE high.

RST_N low clears both registers at once, without a clock edge. It must be
released at least the flip-flop's recovery time ahead of a rising edge of
TCK, which the tester timing below covers.

Verification
------------

``benches/treg/ldd_treg_tb.sv`` runs the register in Icarus beside a
behavioural model (a queue of the last eight bits shifted in and a held
copy). Directed words, shifts of 0 to 19 bits, SHIFT with UPDATE, UPDATE
alone, resets asserted between edges in the middle of a shift, and 50,000
random cycles with a fixed seed are compared on all five outputs after every
edge. Any change of FORCE_EN, FORCE_VAL, PE_OFF or REP_EN while SHIFT alone is
high counts as a failure, as does an unknown output. The reset test
(``ldd_treg_reset_tb.sv``) starts with every input unknown, asserts RST_N,
and counts the outputs that are X or Z, then again after four clocks with
known inputs. ``make treg`` runs both.

The planted fault ``tests/faults/update_from_spare_bits.patch`` makes the
update register load bits 7 to 4. The bench gives 46,361 failures with it.

Implementation
--------------

``flow/run.sh`` (``make flow``) takes the register through the stock
OpenROAD flow on sky130hd in ``build/flow``, with the settings in
``flow/config.mk`` and the constraints in ``flow/ldd_treg.sdc``. The die is
60 by 60 um. The flow repairs and times two corners, slow
(``sky130_fd_sc_hd__ss_100C_1v60``) and fast
(``sky130_fd_sc_hd__ff_n40C_1v95``), with a hold margin of 0.1 ns and a
derate of 0.95 early and 1.05 late on every cell and net. TCK has a 20 ns
period, 0.2 ns of setup and 0.05 ns of hold uncertainty.

================ ================================================
Tester timing    Value, against the rising edge of TCK at the pin
================ ================================================
inputs           change 1.0 to 4.0 ns after the edge
outputs          valid 4.0 ns before the next edge
outputs          held 0.5 ns after the edge
input drive      sky130_fd_sc_hd__buf_2
output load      10 fF
================ ================================================

Violations are the detailed router's DRC count, the nets that fail the
antenna check after routing and the unrouted signal nets. Slack is timed by
OpenSTA on the final database with the flow's own OpenRCX extraction, which
is one nominal extraction shared by both corners. The flow's own DRC and LVS
targets are not run.

Results
-------

The figures below were printed by the commands in the table on commit
8f26858. The flow itself took 109 s and the whole flow bench 1 min 52 s.
The routed block has 42 cells with 650.6 um2 of cell area, besides 30 tap
cells.

==================== ====== ===================== ================================================= =======
Figure               Value  Corner                Command                                           Commit
==================== ====== ===================== ================================================= =======
treg.failures        0      none (logic)          ``signoff sim signoff/ldd.toml treg --corner tt`` 8f26858
treg.unknown_outputs 0      none (logic)          ``signoff sim signoff/ldd.toml treg --corner tt`` 8f26858
flow.violations      0      none (routing)        ``signoff sim signoff/ldd.toml flow --corner tt`` 8f26858
flow.setup_slack_ns  12.780 slow (14.804 at fast) ``signoff sim signoff/ldd.toml flow --corner tt`` 8f26858
flow.hold_slack_ns   0.248  fast (0.351 at slow)  ``signoff sim signoff/ldd.toml flow --corner tt`` 8f26858
==================== ====== ===================== ================================================= =======
