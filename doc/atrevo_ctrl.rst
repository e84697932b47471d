atrevo_ctrl
===========

atrevo_ctrl is the control logic of Atrevo, one SystemVerilog module on sg13g2_stdcell. It runs on
REF and sequences the start-up calibration, holds the code, detects lock, and keeps a small register
block. A watchdog clocked by FB and by the divider's VCO/8 tap flags a lost reference and acts on
the loop without waiting for REF.

We check it with ``make lint`` (Verilator ``--lint-only -Wall``) and ``make synth`` (Yosys with
read_slang, mapped to the typical sg13g2_stdcell Liberty, netlist in build/logic). The synthesis
fails on any cell that is not a library cell. On the current RTL the lint is clean and the synthesis
gives 587 cells, 119 of them flip-flops.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - domain
     - function
   * - rst_n
     - in
     - async
     - RST_N, asserted asynchronously, released through a two-flop synchronizer in each domain
   * - ref_clk, fb_clk, vco8_clk
     - in
     - clocks
     - REF, FB from cml2cmos, the divider's VCO/8 tap
   * - pherr
     - in
     - REF
     - sticky phase-error flag of the pfd
   * - therm[14:0]
     - in
     - REF
     - comparator outputs, bit 0 at the lowest threshold
   * - reg_we, reg_addr[1:0], reg_wdata[7:0]
     - in
     - REF
     - register write, taken at the rising REF edge
   * - reg_rdata[7:0]
     - out
     - REF
     - register read, registered
   * - code[3:0]
     - out
     - REF
     - V2I code, through lvlshift
   * - sen
     - out
     - constant
     - ptat_bias EN, held high
   * - strobe
     - out
     - REF
     - comparator STROBE
   * - preset
     - out
     - REF, LOR
     - cp PRESET
   * - pfd_en, pherr_clr
     - out
     - REF, LOR
     - pfd EN and CLR
   * - out_en, out_byp, out_rstn
     - out
     - REF, LOR
     - outgate EN, BYP and RSTN
   * - lock
     - out
     - REF, LOR
     - LOCK
   * - lor
     - out
     - FB
     - LOR, also to the outgate LOR input

The parameters are THERM_BITS (15), DEFAULT_CODE (4), SETTLE_CYCLES (256), STROBE_GAP (4),
APPLY_CYCLES (16), PRESET_CYCLES (64), LOCK_CYCLES (128) and LOR_EDGES (4).

Sequence
--------

From reset PRESET is high, the PFD is disabled and the default code 4 is applied, so the ring and FB
run before the first REF edge. SEN is high from reset and never falls, because ptat_bias also
supplies IZTC to the pump and the V2I, and the ring stops without it. The REF domain leaves reset
on the second REF edge after RST_N rises. It treats reset as a loss of reference with no calibration
done, so it enters bias settle on the eighth REF edge.

.. list-table::
   :header-rows: 1

   * - step
     - REF cycles
     - PRESET
     - PFD EN
     - action
   * - bias settle
     - 256
     - 1
     - 0
     - waits for the detector to settle
   * - detector sample
     - 16
     - 1
     - 0
     - four strobes, one every four cycles, each high for one cycle
   * - code apply
     - 16
     - 1
     - 0
     - the measured code is applied on the first edge, cal_done is set
   * - preset
     - 64
     - 1
     - 0
     - cp buffer drives VCTRL to VPRE
   * - loop close
     - until a loss of reference, a code change or a restart
     - 0
     - 1
     - LOCK after 128 samples with PHERR clear

The sensor needs at least 2 us from EN to the first strobe (Sensor bring-up, second and third
cut). SEN is high from reset, so the first strobe comes at least the 256 cycles of bias settle after
EN. They are 2.93 us at 87.5 MHz, the highest REF, and 5.12 us at 50 MHz. They are also the
settle that the vco bench's capture uses, so the RTL and the bench strobe at the same point. From
reset the whole sequence takes 488 REF edges to LOCK when the loop locks at once, 6.2 us at
78.125 MHz.

THERM is read three cycles after each strobe rises, on the edge before the next strobe. Each bit is
the majority of its four decisions, and a tie of two against two gives 0, the rule that the vco
bench's capture uses too. When every strobe gives a monotonic thermometer, the voted one is
monotonic as well, because no bit can have more ones among its decisions than the bit below it.

Code
----

The code is the count of ones of the voted thermometer, one table everywhere.

.. list-table::
   :header-rows: 1

   * - voted thermometer
     - code
     - cal_fail
   * - monotonic, count 1 to 14
     - count
     - 0
   * - count 0
     - 1
     - 1
   * - count 15
     - 14
     - 1
   * - not monotonic
     - count of ones
     - 1

A calibration that fails still applies its code and closes the loop, so a chip at an extreme
corner keeps running on the nearest tested code.

Lock detect
-----------

The pfd sets PHERR on any UP or DN pulse over 0.6 ns. The flag holds until CLR is high while no
such pulse is in progress, since a set wins over CLR. The logic samples PHERR on the falling REF edge
and acts on it at the next rising edge, which gives the sample half a period to settle.

- PHERR_CLR is high outside loop close. It falls on the first edge of loop close and rises for one
  REF cycle after each sample that reads set. It is not pulsed every cycle, because with only REF
  edges to time it a clear would have to end at a rising REF edge, where the DN pulse of an early
  FB is still raising the flag. The flag stays sticky between clears instead, so every sample
  covers all the cycles since the last clear.
- Each clear sample counts one, and LOCK rises on the rising edge that reads the 128th. A set
  sample clears LOCK and the counter on the rising edge that reads it, so LOCK falls one REF period
  after the edge whose pulse set the flag. The cycle of the clear counts as an error cycle.

Registers
---------

.. list-table::
   :header-rows: 1

   * - address
     - name
     - bits
     - reset
     - function
   * - 0
     - CTRL
     - 0 out_en, 1 bypass, 2 override, 3 restart
     - 0
     - restart is a command and reads 0
   * - 1
     - CODE_OVR
     - 3:0 code
     - 4
     - applied while override is set, limited to 1 to 14
   * - 2
     - STATUS
     - 3:0 measured code, 4 cal_done, 5 cal_fail, 6 lock, 7 lor
     - 0x04
     - read only, except that writing 1 to bit 7 clears lor
   * - 3
     - THERM
     - 7:0 one byte of a thermometer
     - 0
     - a write selects the page in bits 1:0

A write takes effect on the REF edge that samples REG_WE. REG_RDATA is registered and shows the
register addressed at the previous edge. Reserved bits read 0 and are ignored on write.

STATUS.lor is sticky. It is set when a loss of reference reaches the REF domain, and it is not set
by reset. THERM is read through the 8-bit port in pages. Page 0 is bits 7:0 of the voted
thermometer of the last calibration and page 1 is bits 14:8. Pages 2 and 3 are the comparator
outputs as they stand, that is the decisions of the last strobe. A write to THERM selects the page,
and reads then return that page until the next write.

out_en and bypass go to the outgate EN and BYP, whose own synchronizers make the handover
glitch-free. out_rstn is the REF-domain reset.

Loss of reference
-----------------

The watchdog synchronizes REF with two flops on the VCO/8 tap and turns each REF rising edge into a
one-period pulse on that tap. The pulse clears a four-stage shift register clocked by FB, and LOR is
its last stage, so LOR rises on the fourth FB edge without a REF edge. A false LOR would need more
than three FB edges between REF edges, a VCO above 4.8 GHz at 50 MHz.

LOR acts without REF. It sets a hold flop in the REF domain asynchronously, and that flop:

- clears LOCK and the lock counter and holds PHERR_CLR high,
- holds PRESET high, so the cp buffer keeps VCTRL at VPRE and the ring running near its preset
  frequency however long REF is away,
- drops the PFD enable, so the pump holds,
- drops out_en unless bypass is set. In bypass the outgate's LOR input clears its REF branch, so a
  stopped REF cannot freeze the gate. CLKOUT then stays low while LOR is high. The gate accepts BYP
  falling at any time from LOR's rise onward, and the bypass bit can only be cleared through the
  register port once REF is back.

When REF returns, its first edge clears LOR through the watchdog within three VCO/8 periods. The
REF domain reads the hold flop through a two-flop synchronizer and enters recovery on the third
returning edge. It clears the hold flop only after both stages of a second synchronizer on LOR
itself read low, so LOR never falls near the edge that clears it (the fourth edge at the earliest).
The synchronizer then holds the loss for two more edges, and the sequence restarts on the seventh
returning edge:

- from preset and loop close with the held code if cal_done is set,
- from bias settle otherwise, so a REF that was late at reset or paused during bias settle or
  detector sample gets a fresh calibration.

Override and restart
--------------------

A write that changes the applied code (override set or cleared, or a new CODE_OVR while override is
set) clears LOCK and the lock counter on the edge of the write. The new code is applied on the next
edge, and preset runs for its full 64 cycles from that edge, then loop close. A write during bias
settle, detector sample or recovery applies the code on the next edge and leaves the sequence where
it is. A write that leaves the applied code unchanged does nothing to the loop.

A restart clears LOCK, cal_done and cal_fail on the edge of the write and starts a fresh calibration
from bias settle. The code in use is held until code apply. A restart during recovery makes the
recovery end in bias settle.

Clock crossings
---------------

.. list-table::
   :header-rows: 1

   * - signal
     - from
     - to
     - crossing
   * - RST_N
     - pin
     - REF, FB, VCO/8
     - asynchronous assert, two-flop release in each domain
   * - REF
     - REF pin
     - VCO/8
     - two-flop synchronizer, then an edge detector
   * - REF edge pulse
     - VCO/8
     - FB
     - asynchronous clear of the FB shift register, whose first stage alone can go metastable
       and has a whole FB period to settle
   * - LOR
     - FB
     - REF
     - asynchronous set of the hold flop, and a two-flop synchronizer that gates its release
   * - hold flop
     - REF (set by LOR)
     - REF
     - two-flop synchronizer into the sequencer, asynchronous clear of the lock registers
   * - PHERR
     - pfd
     - REF
     - falling-edge flop read by the rising edge
   * - THERM
     - comparators
     - REF
     - read three cycles after the strobe, while the comparators hold their decision
   * - out_en, bypass
     - REF
     - outgate
     - outgate synchronizers on CKV and CKR

REF is sampled as data on the VCO/8 tap, and the flow must treat the paths above as asynchronous.
The PHERR path from the falling to the rising REF edge is the only half-cycle path.

Assertions
----------

The RTL carries simulation checks outside synthesis (``ifndef SYNTHESIS``). Each reports through
``$error``:

- the code never changes while LOCK is high, or on the edge after it was high,
- LOCK is high only in loop close, with the PFD enabled and PRESET low,
- the code stays within 1 to 14,
- STROBE is high only in detector sample,
- outside loop close PRESET and PHERR_CLR are high and the PFD is disabled,
- cal_fail is set only with cal_done,
- half an FB period after an FB edge with LOR high, LOCK is low, PRESET high, the PFD disabled and
  out_en low unless bypass is set.

Parameter checks stop the simulation at time zero on a THERM_BITS outside 3 to 16, a default code
that is not a code, or a strobe spacing under two cycles.
