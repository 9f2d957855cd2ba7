PWM logic
=========

rtl/pwm_logic.sv holds the PWM latch, its leading-edge blanking and the maximum-duty clamp. A rising edge of osc_on
sets the latch asynchronously, so hs_on rises without waiting for clk. A comparator trip (cmp_trip) resets it once
blanking has ended, and osc_max resets it at any time. Blanking starts at the set edge and ends on the eighth rising
clk edge after it, 70 to 80 ns later at 100 MHz. The blanking counter is held at zero while osc_on is low, so blanking
is already true at the set edge and masks a trip that arrives with it.

Blanking depends on clk, so the logic also checks that clk is running fast enough. Two period counters take turns:
each counts rising clk edges from one set edge to the next, saturating at 64, and is held clear through the period
that the other counts. A set edge sets the latch only when the period that it ends counted 64 edges. Otherwise hs_on
stays low from that edge on, until a whole period with 64 edges has passed. The lowest clk that the logic accepts is
therefore 64 f_osc (the bench's 100 MHz gives about 91 edges in the shortest trimmed period of 0.91 us). When clk
stops or slows, at most one cycle can still run, and only osc_max ends it. After reset, hs_on stays low until a whole
period with 64 edges has passed, so the first set edge after reset never sets the latch. clk must be running before
rst_n rises, or the start waits for it.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 100 MHz clock, counts blanking and the edges in each oscillator period
   * - rst_n
     - input
     - asynchronous reset, low active, clears the latch and the counters
   * - osc_on
     - input
     - rising edge sets the latch and starts the next period count, low level clears the blanking counter
   * - osc_max
     - input
     - clears the latch, blanking or not
   * - cmp_trip
     - input
     - clears the latch after blanking
   * - hs_on
     - output
     - high-side switch on

In the controller the RTL runs in ngspice's d_cosim through Icarus. You run everything on this page with
``make logic``, which calls ``signoff sim signoff/diopcm.toml logic flow --out build/logic``.

Testbench
---------

benches/logic.tcl compiles and runs three Icarus benches (``iverilog -g2012``) and prints their counts as
``failures = N`` and ``unknown_outputs = N``. It stops with an error when a compile or a run fails or when a count is
missing, garbled or contradicted by FAIL lines in the log.

The testbench (benches/logic_tb.sv) joins three modules, and the same checker also watches the logic inside the
real-number model:

* pwm_logic_stimulus (benches/logic_stimulus.sv) drives the clock and 1 MHz oscillator and comparator waveforms. Each
  cycle places its set edge at a chosen phase after a clk rise (0.3 to 9.99 ns at 100 MHz), with trips, spikes,
  clamps and resets at timed offsets from it. Later cycles stop clk low and high, slow it to 20 MHz, bring it back at
  100 MHz, and run it at 15.9 and 15.6 ns, where each period holds exactly 63 and 64 clk edges.
* pwm_logic_checker (benches/logic_checker.sv) watches the six ports only. It keeps its own reference of hs_on from the
  inputs, counting the eighth clk edge after each set edge and the clk edges of each period itself, and prints every
  failed check with its time.
* the RTL.

.. list-table:: Checks
   :header-rows: 1

   * - Check
     - Passes when
   * - set edge
     - hs_on is high 0.1 ns after a rising osc_on, with rst_n high and osc_max low
   * - trip during blanking ignored
     - hs_on stays high after a trip that starts before the eighth clk edge, including spikes before the first edge
   * - trip after blanking
     - hs_on is low 0.1 ns after a trip, or after the eighth clk edge when the trip is already high
   * - trip with the set edge
     - a trip high before, or in the same time step as, the set edge leaves hs_on set for the whole blanking time
   * - maximum-duty clamp
     - hs_on is low 0.1 ns after osc_max rises
   * - osc_max during blanking
     - the same inside blanking, also before the first clk edge
   * - reset in the middle of a cycle
     - hs_on is low 0.1 ns after rst_n falls, and stays low after the release until the next set edge
   * - held until a whole period after reset
     - hs_on stays low at the first set edge after reset
   * - held after too few clk edges
     - hs_on stays low at a set edge that ends a period with fewer than 64 clk edges, including exactly 63
   * - set after exactly enough clk edges
     - hs_on is set at a set edge that ends a period with exactly 64 clk edges
   * - at most one maximum-duty cycle out of range
     - from the last clk rise before a gap of more than 15.625 ns (64 edges in the stimulus's 1000 ns period) until
       clk is back in range, osc_max ends at most one pulse
   * - resume after one whole period
     - once clk is back in range, hs_on is set by the set edge that ends the first whole period
   * - reference
     - hs_on never differs from the reference for longer than 0.1 ns

Each check must be exercised at least once, or it counts as a failure. The checker assumes that no set edge falls
exactly on a clk edge, where the count of that edge would be a race in any simulator.

The closed-loop case (benches/logic_model_tb.sv) runs the RTL inside model/diopcm_model.sv with the block figures
that the model bench wrote at tt (benches/logic_model_params.txt). The converter starts with COMP at 1.5 V and VOUT 3%
low, and the checker follows hs_on for 50 us, 49 set edges after the first one, which reset holds. A regulating loop never resets in the middle
of a cycle or trips on the set edge, so this case must only exercise set edges and trips after blanking, and its
failures add to the testbench's.

Reset test
----------

benches/logic_reset_tb.sv starts six copies of the logic and samples hs_on 0.1 ns after every clk edge and every
change of rst_n or hs_on, from the moment that each copy's reset is low. Every sample that is x or z counts in
unknown_outputs. The six starts are a reset held from time zero with the oscillator idle, the same with the
oscillator running through reset, every input unknown until reset is asserted at 12.2 ns, a reset asserted
only at 56.1 ns, and two resets released at about 350 ns with the oscillator running and clk still stopped, low in
one and unknown in the other, until 1500.3 ns. Each copy then runs a few oscillator cycles with trips and clamps.

Flow
----

flow/run.tcl runs the stock OpenROAD flow ($FLOW_HOME) on pwm_logic for sky130hd, from synthesis (slang) to the final
GDS, on two threads, into build/flow. flow/config.mk sets CORNERS = slow fast with ss_100C_1v60 and ff_n40C_1v95 from
the kit, setup and hold margins of 0.1 ns, and an 80 um by 80 um die that holds two straps of the stock power grid.
It also builds the clock trees without dummy loads, because a dummy load's output drives no wire and gets no
parasitics.
The script then reads the detailed router's last violation count (DRT-0199), which must equal the entries of its DRC
report, and runs OpenSTA on the routed netlist with its RCX parasitics (6_final.v, 6_final.spef), one corner at a
time: setup at the slow corner and hold at the fast one. It stops on any warning or error of OpenSTA and on any
driver without parasitics other than a tie cell.

flow/constraint.sdc constrains the design as follows:

* clk has a 10 ns period and osc_on a 1000 ns period, both with 0.1 ns of uncertainty.
* Paths from osc_on into the clk domain are false. They end only at asynchronous clears (the blanking counter and
  the period counters), and a release near a clk edge moves a count by one.
* Paths from clk into the osc_on domain have a 5 ns maximum delay and no hold check. The latch reads the period
  counter's saturated bit at the set edge, and above 64 f_osc that bit has settled at least one clk period (14 ns)
  before the read. Only a clk within one edge of 64 f_osc can put the bit inside the latch's setup window.
* cmp_trip, osc_max and rst_n have no input delay, because they are unrelated to either clock, and get a 2 ns
  maximum delay to the reset pins instead.
* hs_on must follow the set edge within 2 ns.
* Inputs are driven by sky130_fd_sc_hd__inv_2, hs_on carries 10 fF, and a 5% derate applies both ways.

The stock flow places a sky130_fd_sc_hd__clkdlybuf4s15_1 as the port buffer of each asynchronous input. The 2 ns
budget holds with it.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Command, on the RTL of commit f6e1968
   * - logic.failures
     - 0
     - ``signoff sim signoff/diopcm.toml logic``
   * - logic.unknown_outputs
     - 0
     - ``signoff sim signoff/diopcm.toml logic``
   * - flow.route_violations
     - 0
     - ``signoff sim signoff/diopcm.toml flow``
   * - flow.setup_slack_ns (slow)
     - 0.2687
     - ``signoff sim signoff/diopcm.toml flow``
   * - flow.hold_slack_ns (fast)
     - 0.1931
     - ``signoff sim signoff/diopcm.toml flow``

The bench runs took a few seconds, and the flow run took 75 s of wall time. The worst setup path is the set edge
to hs_on against its 2 ns budget, and the worst hold path is bit 0 of the first period counter at the fast corner.

Before the fix that doc/failures.rst describes, the bench gave 1 failure and the reset test 120 unknown samples
(``signoff sim signoff/diopcm.toml logic`` on the RTL before that fix).

Planted fault
-------------

tests/faults/logic_blank_nine_cycles.patch makes blanking compare with <= instead of <, so that it lasts nine clk
cycles. Applied to a copy of the project, it gave ``failures = 14`` in the logic bench (benches/logic.tcl on the patched copy),
each at a trip held to the end of blanking or arriving just after it.
