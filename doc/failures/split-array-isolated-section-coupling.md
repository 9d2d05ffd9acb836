# split_array: isolated sections pick up the common-mode swing of joined ones

At ff, 1.98 V, 85 C the adc bench on the extracted array reads four of its 16 inputs one code low (87, 88, 135 and 136), all near the middle of a 16-code interval. The first drawn array read three of the same inputs low. In the CI run of commit f29064f the array of the mirrored halves also reads 136 as 135 at ff, 1.98 V, -40 C. codes_corners holds at 1 LSB, and tt, ss_cold and ss_hot read every code right.
A scratch run of the adc deck at ff_hot (two conversions, the second at code 88, every section's top node written) shows that the coarse and bound levels are right. Level A was -34.72 mV and level B 30.73 mV against a coarse 16-code step of 64.29 mV, which places the input at 8.5 codes. In the fine phase, however, the levels held by sections that have not yet joined move by up to 50 mV. When sections 4 and 12 join in the first fine step, the common mode of the comparator node rises from 0.70 V to 0.92 V during the comparator's evaluation, and the held differential level of sections 6 and 14 rises by about 50 mV. With the switches of section 6 removed from the netlist the same jump appears, so the charge arrives through wiring capacitance and not through the off switches.
The extracted array couples tp6 to tp4 by 4.36 fF and to tn4 by 3.31 fF, while tn6 couples to tn4 by 1.39 fF only (sections 14 and 12 alike). A common-mode step on a joined section therefore reaches the P and N tops of an isolated section unequally and becomes a differential error. Sections 3 and 11 show the same pattern with smaller figures.
The same array couples tp0 to tp1 by 37.6 fF and tn0 to tn1 by 39.9 fF, mostly between the channel tracks of columns where the units of sections 0 and 1 alternate, between their lanes and in their trim rows. The layout now separates the top wiring of every section from that of the others by vss lines (`doc/attempts.md`, section 10). Extracted at tt, tp6 couples to tp4 by 0.76 fF and to tn4 by 0.06 fF, and tn6 to tn4 by 0.16 fF. No two sections couple by more than 0.87 fF, and the worst differential coupling D and common-mode imbalance M between two sections (defined there) read 0.81 fF and 0.64 fF, against 75.3 fF and 6.7 fF before. The shields lower a_c from 0.571 to 0.418. On this array the adc bench at ff_cold (`signoff sim signoff/sar8.toml adc --corner ff_cold` on commit aace373) reads all 16 held inputs at their ideal code, and the model, which now holds the extracted capacitance matrix, agrees on each. The common-mode swing of the fine node during evaluation is left as it is at the comparator, because the common-mode imbalance through which it reached the isolated tops is now at most 0.64 fF.
