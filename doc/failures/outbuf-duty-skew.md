# outbuf: clk_out duty at 43%

With equal NMOS and PMOS widths in the vdd inverters that restore the 0.5 V swing, benches/outbuf_duty.sp at tt (4.58 GHz from band 7) gave a clk_out duty of 43.3% and 44.9% at clk_mmd. Those inverters pull down with 0.5 V on the NMOS gate but pull up with the full 0.7 V on the PMOS, so every falling edge at c and cb came late, and the series NMOS stack of the enable NAND added a little more. The restore inverters went to 10 NMOS and 4 PMOS fins, the NAND stack to 10 fins with 3-fin pull-ups and the clk_out driver PMOS to 16 fins, after which the same bench gave 52.2% at clk_out and 47.2% at clk_mmd.
