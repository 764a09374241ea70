Trim register clear
===================

Failure
-------

The first slab_trim_reg cleared its bit counter and SDO from two asynchronous controls each,
``posedge CS_N`` and ``negedge RST_N``, in one sensitivity list. Icarus ran it as intended,
but Yosys (read_slang, the front end of the stock flow) refused both registers with
"multiple asynchronous loads unsupported", so the flow stopped in synthesis.

Fix
---

CS_N and RST_N now form one clear, ``clear = !RST_N || CS_N``, which is the only
asynchronous control of the counter and of SDO. TRIM and the shift register keep RST_N
alone. The behaviour is unchanged: CS_N high still clears the counter at once.

Note for benches
----------------

A clear that is already high at time 0 has no edge, so in simulation the counter and SDO
stay unknown until CS_N next rises. Real flip-flops clear on the level. The Icarus benches
therefore start CS_N and RST_N unknown and drive them to their first value after time 0, and
the reset test (logic_reset) counts any output bit that is still unknown after reset.
