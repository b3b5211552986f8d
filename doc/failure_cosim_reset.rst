Second wake-up lost its sequencer
=================================

The wake-up bench first ran its two cases (code 0 at Vtune 0.6 V, code 7 at
1.0 V) as two transients with a ``reset`` between them. In the second one
en_core never rose, and ngspice reported mismatched input and output counts
for the sequencer's d_cosim instance.

Cause
-----

The Icarus co-simulation of the sequencer does not survive a ``reset`` of the
circuit: the d_cosim instance comes back with no ports.

Fix
---

The bench makes one 1.14 us transient with both wake-ups. The sequencer powers
everything down in between, and the code and Vtune change while every enable
is low. The post script splits the record at the first power-down. At the
sequencer's clock edges the simulator takes steps far below the printed time
resolution, so the record is put on the 2 ps grid with ``linearize`` before it
is written, instead of relaxing the reader's check on increasing time.
