Wake-up points
==============

The wake-up rows hold at every band code and Vtune, but one wake-up takes
about 300 s of CPU time, so the ``wakeup`` bench runs the slowest point that a
sweep finds, at every corner, and the other end of the band at the two slow
corners. This note records the sweep and the choice.

Sweep
-----

``make wakeup-sweep`` runs the bench at slow_cold and slow_hot, codes 0 and 7,
Vtune 0.2, 0.3, 0.6 and 1.0 V, one wake-up a run with the sequencer's edges,
VTUNE behind 4 kOhm and the bench's kick. Code 0 at Vtune 0.4 and 0.5 V was
run after it with the same command and ``--at code=0 --at vtune_mv=400,500``,
to find where the settling peaks. Both ran on commit 062a80c (whose bench
point was still code 0 at 0.2 V; the point is a parameter that the sweep sets).
Settling is en_core to the output within 1 dB and 1 MHz of its final value.
Every run raised ready after the output had settled, by 123.5 ns or more.

.. list-table:: en_core to settled output (ns)
   :header-rows: 1
   :widths: 20 16 16 16 16 16 16

   * - Code, corner
     - 0.2 V
     - 0.3 V
     - 0.4 V
     - 0.5 V
     - 0.6 V
     - 1.0 V
   * - 0, slow_cold
     - 124.6
     - 125.9
     - 124.7
     - 118.6
     - 106.8
     - 105.2
   * - 0, slow_hot
     - 115.9
     - 116.0
     - 115.3
     - 107.6
     - 100.3
     - 105.8
   * - 7, slow_cold
     - 109.3
     - 113.0
     -
     -
     - 106.9
     - 103.4
   * - 7, slow_hot
     - 114.4
     - 114.3
     -
     -
     - 98.8
     - 106.8

Code 0 settles slowest between 0.2 and 0.4 V, with a plateau of 1.3 ns at
slow_cold, and its peak is at 0.3 V at both corners. The sweep prints no
figure that separates the causes. The settling is longest where the tail
current's conversion to frequency is large, while TAILBIAS still moves after
en_core (note "Quiet tail bias", coarse precharge): the model bench at
slow_cold reads 1.37, 0.50 and 0.98 MHz/mV at Vtune 0.2, 0.6 and 1.0 V. It
does not follow Kv, which the same runs put highest between 0.4 and 0.6 V
(about 790 MHz/V against 500 MHz/V between 0.2 and 0.3 V, from the final
frequencies of the code 0 runs at slow_cold). In the earlier sweep below the
amplitude was within 1 dB by about 56 ns, well before the frequency was
within 1 MHz.

An earlier sweep was made while designing, on the bias before its headers
were driven from VDD level, with VTUNE behind 1 kOhm and five cycles before
en_core, over codes 0, 3, 4 and 7 and Vtune 0.2 to 1.0 V at slow_cold and
slow_hot. Its deck was not kept. It put the slowest settling at code 0 and
0.2 V (116.7 ns at slow_cold, 114.2 ns at slow_hot), the first release's
point of code 0 at 0.6 V among the fastest (97.3 ns), and code 7 at 1.0 V at
102.6 and 105.0 ns, and it had no point at 0.3 V.

Choice
------

- **Code 0 at Vtune 0.3 V** at every corner, for the rows wakeup_time and
  ready_after_settle: the slowest point of the sweep at both slow corners.
- **Code 7 at Vtune 1.0 V** at slow_cold and slow_hot, for the project's rows
  wakeup_time_bottom and ready_after_settle_bottom: the other end of the band,
  with the most tail current and the lowest frequency. Code 7 settles slower
  at 0.2 and 0.3 V (up to 114.4 ns at slow_hot), still under code 0 at 0.3 V.

The sweep runs outside CI. The rows' figures at the chosen points are in the
README's results, from the sign-off run. The clamps that the design review's
case 62 added to the bias after the sweep moved code 0 at 0.3 V at slow_cold
from 125.9 to 125.6 ns and left code 7 at 1.0 V unchanged (clean-clone
``.ci/run`` of commit eb5b1ac).
