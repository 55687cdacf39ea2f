* baton-tune channel

.subckt channel inp inn outp outn chip busy cmp_en clk c0 c1 c2 c3 c4 c5 d ibias vdd vss

* one clock buffer for the stimulus flip-flop and the strobe
xclkbuf clk vss vss vdd vdd clkb sky130_fd_sc_hd__clkbuf_4

xbias ibias ib1 ib2 vocm vdd vss bias
xstim inp inn sp sn x1p x1n chip busy clkb vdd vss stim

xbiquad1 sp sn x1p x1n mid1p mid1n mid1p mid1n sum1p sum1n sum1p sum1n c0 c1 c2 c3 c4 c5 vocm ib1 vdd vss biquad1
xbiquad2 mid1p mid1n x2p x2n outp outn outp outn sum2p sum2n sum2p sum2n c0 c1 c2 c3 c4 c5 vocm ib2 vdd vss biquad2

xcmp outp outn clkb cmp_en d vdd vss cmp

* wire load estimates
cwclk clkb vss 20f
cwsp sp vss 10f
cwsn sn vss 10f

.ends channel
