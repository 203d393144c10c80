* cml_div2: CML master-slave divide-by-2

* The slave output returns crossed to the master, so out_p toggles once per clock period.
* Tail current is 12.5 uA per um of wtail. The load is res_high_po of rwid by rlen.
.subckt cml_div2 vdd vss clk_p clk_n out_p out_n tail wtail=100 wclk=20 wtrack=20 whold=24 rwid=4 rlen=3.1

* master latch, transparent while clk_p is high

* tail mirrored from the local 12.5 uA/um reference, L of the reference
xmtail mt tail vss vss sky130_fd_pr__nfet_01v8 w={wtail} l=0.5 nf=4
+ ad={0.29*wtail/2} as={0.29*wtail*3/4} pd={4*(wtail/4+0.29)} ps={6*(wtail/4+0.29)}
* clock pair, wide for about 30 uA/um so that 150 mV of clock steers most of the tail
xmck_p mtrk clk_p mt vss sky130_fd_pr__nfet_01v8_lvt w={wclk} l=0.15 nf=2
+ ad={0.29*wclk/2} as={0.29*wclk} pd={2*(wclk/2+0.29)} ps={4*(wclk/2+0.29)}
xmck_n mhld clk_n mt vss sky130_fd_pr__nfet_01v8_lvt w={wclk} l=0.15 nf=2
+ ad={0.29*wclk/2} as={0.29*wclk} pd={2*(wclk/2+0.29)} ps={4*(wclk/2+0.29)}
* track pair
xmtr_p m_n out_n mtrk vss sky130_fd_pr__nfet_01v8_lvt w={wtrack} l=0.15 nf=2
+ ad={0.29*wtrack/2} as={0.29*wtrack} pd={2*(wtrack/2+0.29)} ps={4*(wtrack/2+0.29)}
xmtr_n m_p out_p mtrk vss sky130_fd_pr__nfet_01v8_lvt w={wtrack} l=0.15 nf=2
+ ad={0.29*wtrack/2} as={0.29*wtrack} pd={2*(wtrack/2+0.29)} ps={4*(wtrack/2+0.29)}
* hold pair, sized for a loop gain of about 2 at 0.4 V of swing
xmhd_p m_n m_p mhld vss sky130_fd_pr__nfet_01v8_lvt w={whold} l=0.15 nf=2
+ ad={0.29*whold/2} as={0.29*whold} pd={2*(whold/2+0.29)} ps={4*(whold/2+0.29)}
xmhd_n m_p m_n mhld vss sky130_fd_pr__nfet_01v8_lvt w={whold} l=0.15 nf=2
+ ad={0.29*whold/2} as={0.29*whold} pd={2*(whold/2+0.29)} ps={4*(whold/2+0.29)}
* loads for 0.4 V of single-ended swing
xmr_p vdd m_p vss sky130_fd_pr__res_high_po w={rwid} l={rlen}
xmr_n vdd m_n vss sky130_fd_pr__res_high_po w={rwid} l={rlen}

* slave latch, transparent while clk_n is high

* same sizes as the master
xstail st tail vss vss sky130_fd_pr__nfet_01v8 w={wtail} l=0.5 nf=4
+ ad={0.29*wtail/2} as={0.29*wtail*3/4} pd={4*(wtail/4+0.29)} ps={6*(wtail/4+0.29)}
xsck_n strk clk_n st vss sky130_fd_pr__nfet_01v8_lvt w={wclk} l=0.15 nf=2
+ ad={0.29*wclk/2} as={0.29*wclk} pd={2*(wclk/2+0.29)} ps={4*(wclk/2+0.29)}
xsck_p shld clk_p st vss sky130_fd_pr__nfet_01v8_lvt w={wclk} l=0.15 nf=2
+ ad={0.29*wclk/2} as={0.29*wclk} pd={2*(wclk/2+0.29)} ps={4*(wclk/2+0.29)}
xstr_p out_n m_p strk vss sky130_fd_pr__nfet_01v8_lvt w={wtrack} l=0.15 nf=2
+ ad={0.29*wtrack/2} as={0.29*wtrack} pd={2*(wtrack/2+0.29)} ps={4*(wtrack/2+0.29)}
xstr_n out_p m_n strk vss sky130_fd_pr__nfet_01v8_lvt w={wtrack} l=0.15 nf=2
+ ad={0.29*wtrack/2} as={0.29*wtrack} pd={2*(wtrack/2+0.29)} ps={4*(wtrack/2+0.29)}
xshd_p out_n out_p shld vss sky130_fd_pr__nfet_01v8_lvt w={whold} l=0.15 nf=2
+ ad={0.29*whold/2} as={0.29*whold} pd={2*(whold/2+0.29)} ps={4*(whold/2+0.29)}
xshd_n out_p out_n shld vss sky130_fd_pr__nfet_01v8_lvt w={whold} l=0.15 nf=2
+ ad={0.29*whold/2} as={0.29*whold} pd={2*(whold/2+0.29)} ps={4*(whold/2+0.29)}
xsr_p vdd out_p vss sky130_fd_pr__res_high_po w={rwid} l={rlen}
xsr_n vdd out_n vss sky130_fd_pr__res_high_po w={rwid} l={rlen}

* estimated wire loads on the master's outputs until the prescaler is drawn, 30 um each
cw_m_p m_p vss 3f
cw_m_n m_n vss 3f

.ends cml_div2
