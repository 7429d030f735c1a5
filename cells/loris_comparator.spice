* loris_comparator: PMOS-input StrongARM with a NOR SR latch
.subckt loris_comparator VDD VSS INP INN CLKC Q QB

* evaluate clock, low while CLKC is high
xclk_b clk_b CLKC VDD VSS sg13g2_inv_1 $ about 7 fF of tail and reset gates

* StrongARM core, outputs reset low
* Offset sigma is about 6 mV at tt (20 mismatch samples), mostly from the small regeneration
* devices. We leave it because the two integrators ahead of the comparator shape it away.
XMT tail clk_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch, keeps the pair's source near VDD
XM1 xa INP tail VDD sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1.2 um2: about 3 mV pair offset sigma at 10 fF input load
XM2 xb INN tail VDD sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XM1
XM3 outa outb xa VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regeneration, small to keep the output nodes light
XM4 outb outa xb VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XM3
XM5 outa outb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regeneration, pulls the losing output to VSS
XM6 outb outa VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XM5

* reset through phase 2
XR1 outa clk_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears 10 fF in well under 100 ns
XR2 outb clk_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches XR1
XR3 xa clk_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the pair's drains, so no memory of the last bit
XR4 xb clk_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches XR3

* The latch's inputs load the core differently in each latch state, which alone was worth more
* than 1 mV of alternating offset. Buffers that always start from the same state isolate them.
xbuf_a reset_q outa VDD VSS sg13g2_buf_1 $ small, so it adds only 2 fF to each output
xbuf_b set_q outb VDD VSS sg13g2_buf_1 $ matches xbuf_a

* NOR latch, holds the bit while both outputs are low
* outb wins when INP is above INN, so it sets Q.
xlatch_q Q reset_q QB VDD VSS sg13g2_nor2_1 $ drives the bit register
xlatch_qb QB set_q Q VDD VSS sg13g2_nor2_1 $ matches xlatch_q
.ends loris_comparator
