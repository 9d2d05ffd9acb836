# split_array: isolated sections pick up the common-mode swing of joined ones

At ff, 1.98 V, 85 C the adc bench on the extracted array reads four of its 16 inputs one code low (87, 88, 135 and 136), all near the middle of a 16-code interval. The first drawn array read three of the same inputs low. In the CI run of commit f29064f the array of the mirrored halves also reads 136 as 135 at ff, 1.98 V, -40 C. codes_corners holds at 1 LSB, and tt, ss_cold and ss_hot read every code right.
A scratch run of the adc deck at ff_hot (two conversions, the second at code 88, every section's top node written) shows that the coarse and bound levels are right. Level A was -34.72 mV and level B 30.73 mV against a coarse 16-code step of 64.29 mV, which places the input at 8.5 codes. In the fine phase, however, the levels held by sections that have not yet joined move by up to 50 mV. When sections 4 and 12 join in the first fine step, the common mode of the comparator node rises from 0.70 V to 0.92 V during the comparator's evaluation, and the held differential level of sections 6 and 14 rises by about 50 mV. With the switches of section 6 removed from the netlist the same jump appears, so the charge arrives through wiring capacitance and not through the off switches.
The extracted array couples tp6 to tp4 by 4.36 fF and to tn4 by 3.31 fF, while tn6 couples to tn4 by 1.39 fF only (sections 14 and 12 alike). A common-mode step on a joined section therefore reaches the P and N tops of an isolated section unequally and becomes a differential error. Sections 3 and 11 show the same pattern with smaller figures.
This is not repaired yet. The layout must give the P and N top lines of every section the same neighbours, so that coupling from any other section enters both sides alike, and the common-mode swing of the fine node during evaluation can be reduced at the comparator. The effect on DNL must be taken into the model.
