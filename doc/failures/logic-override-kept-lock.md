# logic: lock stayed set through a test override

With the tables of the repaired ring in model/tables, the logic bench's override case failed: after OVERRIDE forced band 3 and vc_mid and was released, STATUS still showed LOCKED with the output 49333 ppm below 3.3 GHz. The override was muxed onto band, trim, ctrim and the force tap at the top level, and neither the lock detector nor the sequencer saw it, so lock stayed set while the loop was held open. The old tt table put band 3 at 3.3 GHz close to vc_mid, which hid the fault.

The lock detector is now cleared for as long as the override is on. The sequencer sees lock drop, leaves LOCKED for LOCKING with clk_out gated, and sets lock again only after 1024 reference cycles within one count once the loop is closed again. The same case passes (python3 benches/logic/run.py, failures = 0).

The case in which no band holds the target scaled the tt table by 0.75 to end its top band at 3.42 GHz. The repaired ring's band 7 reaches 5.9 GHz at 0.45 V, so the scaled ring still held 4.0 GHz and the case failed for its input, not the logic. It now scales the tt table so that band 7 ends at 3.42 GHz at 0.45 V, as its description says.
