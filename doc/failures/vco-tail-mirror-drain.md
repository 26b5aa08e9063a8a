# vco: tail mirror drains not equalised

The 1:10 tail mirror ran with its output drain (vrs) at 0.107 to 0.140 V and its diode at 0.31 to 0.33 V, so the copy ratio fell with current and the V-to-I gain drooped by 12.5% across the control range.

The diode side ND is now held at vrs by a follower NC, whose gate is driven by a small NMOS-pair amplifier comparing ND's drain with a filtered vrs. Both inputs are lifted by matched PMOS followers because neither pair type works with inputs near 0.1 V at 0.665 V. ND and the ten sink copies are 84 nm long.

The first amplifier used a PMOS pair with an NMOS diode load. With its inputs near 0.05 V the pair had no drain-source voltage left, and the operating point came out with ND's drain at 6 mV, its gate at 0.60 V and the tail sinking several times its intended current (tt, band 7, vtune 0.45 V).

The ring devices went from 44 to 80 NMOS fins, with the fixed node load cut from 12 to 9 fF to keep the top band, which raised vrs at band 7 and vtune 0.45 V from 0.088 V to 0.114 V at ss and from 0.093 V to 0.115 V at tt. The plan's 0.15 V is not reached.
