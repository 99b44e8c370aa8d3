* sonrise: regulated charge pump, 6.0 V from a 2.5 to 3.6 V battery

.subckt sonrise vbat vss clk en reg_en vref vout
xlimiter vbat vss en vref vclk limiter
xclock vbat vclk vss clk en reg_en cmp phi1 phi2 phi1s phi2s sw1 clockgen
xpump vbat vss phi1 phi2 phi1s phi2s sw1 vout pump
xdivider vout div vss divider
xcomparator vbat vss en vref div cmp comparator
.ends sonrise
