# vco: ring sink starved of headroom

With 32-fin ring inverters and a 14 fF fixed load per node, benches/vco_tune.sp (run at tt with an ideal 40 uA in place of the reference copy) gave 3.52 GHz at band 7 and vtune 0.30 V, with the sink drain (vrs) at only 0.11 V and a band span of 1.16. The ring needed nearly 0.4 V across it to carry 270 uA, which left the 1:8 sink mirror partly in triode and compressed the tuning current. The ring devices went to 44 fins and the keepers to 16, the fixed load to 12 fF and the sink to 160 fins, and the tuning resistor was lowered to restore the span.
