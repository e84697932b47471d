atrevo_ctrl
===========

atrevo_ctrl is the SystemVerilog sequencer of Atrevo. It is not built yet, and it stands in
signoff/pending with its bench, its flow and its fault. This page holds the rules that it must
follow, so that the RTL, the RNM bench and the reset test start from them.

Sequence
--------

The logic runs on REF. From reset PRESET is high and the default code (3, the typical one) is applied, so the ring and
FB run before the first REF edge.

.. list-table::
   :header-rows: 1

   * - state
     - REF cycles
     - action
   * - bias settle
     - 256
     - sensor enabled (SEN high); the detector needs up to 2 us to settle
   * - detector sample
     - 4 strobes
     - each THERM bit is the majority of four decisions
   * - code apply
     - 16
     - count n of ones, codes 1 to 6 for n = 1 to 6
   * - preset
     - 64
     - PRESET high, cp buffer drives VCTRL to VPRE
   * - loop close
     - until lock
     - PFD enabled, lock after 128 cycles with PHERR clear

Code table
----------

The thermometer count n maps to code n for n = 1 to 6, the same table that the vco and loop benches
use. Counts 0 and 7, or a thermometer that is not monotonic, set cal_fail. The sensor thresholds are
placed so that every corner and temperature of the specification falls on counts 1 to 6, and the
vco bench fails on counts 0 and 7, so a good chip at an extreme corner never runs on a code that no
bench has tested.

Loss of reference
-----------------

The watchdog in the FB domain flags LOR at the fourth FB edge without a REF edge, with REF brought in
through a two-flop synchronizer on the divider's VCO/8 tap. LOR clears LOCK and the lock counter
asynchronously, drops the PFD enable and closes the output gate unless bypass is set.

- While LOR is set, PRESET is asserted asynchronously, so that the cp buffer holds VCTRL at VPRE and
  the ring keeps running at about its preset frequency. A long loss then cannot leak VCTRL away from
  the range in which VCO/8 can sample REF.
- When REF returns, the REF domain reads LOR through a two-flop synchronizer and holds it for two
  REF edges. It then restarts from preset (not from loop close), with the held code, if cal_done is
  set.
- If cal_done is clear (REF was late, or paused during bias settle or detector sample), it restarts
  from bias settle, so the code is always measured before it is used.

Cases for its bench
-------------------

- REF absent at reset release and arriving late, REF pausing during bias settle and during detector
  sample: the code applied at lock is the measured one, and cal_done is set.
- REF stopped in lock at 50 and 87.5 MHz and returned at a random phase, and relock from a fully
  discharged filter within 20 us.
- Phase steps of both signs while locked, an override or restart written while locked, and a 50 MHz
  acquisition that must show no LOR.
