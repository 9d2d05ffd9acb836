# split_array: section gate lines shift the N tops at fast and hot

At ff, 1.98 V, 85 C the adc bench on the shielded array (CI run of commit 28fc0a4) reads inputs 88 and 136 one code low, as it did before the shields, and the model on the capacitance matrix reads both right. Scratch copies of the adc deck at ff_hot on the same commit, not kept, converted inputs 87.25 to 89.75 LSB 0.5 LSB apart and gave codes 86, 87, 87, 87, 88 and 89. The transitions into 87, 88 and 89 lie between 87.25 and 87.75, 88.75 and 89.25, and 89.25 and 89.75 LSB. Between the midpoints of those brackets code 87 is 1.5 LSB wide and code 88 0.5 LSB (0 to 1 LSB within them), and the transitions sit 0.5 to 1 LSB late. No row measures the transistor DNL at ff_hot.
The tops of every section were written in one of these runs (input 88.5 LSB). At the end of the bound step SCA1 held +25.59 mV and SCA2 -22.94 mV (tn minus tp), which puts the b5 threshold 1.33 mV on the right side. When the section switches open at the start of cycle 7, the held level of the 1-unit sections moves by -2.66 mV (sections 4 and 7) and -4.4 mV (12 and 15), that of sections 13 and 14 by -1.7 mV and that of 5 and 6 by less than 0.1 mV. The first fine step then joins -1.47 mV to the comparator, and b5 goes the wrong way.
At the opening the nfet gate line falls and the pfet gate line rises by 1.98 V. The extracted wiring couples tp4 to sec_g and sec_gb lines by 0.098 fF and 0.124 fF, so the two nearly cancel on the P top, but tn4 by 0.123 fF and 0.089 fF, a net 0.067 fF toward the falling nfet gate over all the gate lines. On the 39 fF top of a 1-unit section that is about -3.4 mV on the N top alone. Sections 7, 12 and 15 read the same, and sections 2 and 10 a net 0.053 fF. Where along the N top lines the extra coupling lies was not traced.
This is not repaired yet. The N top lines need the same coupling to the sec_g and sec_gb lines as the P ones, so that the two gate swings cancel on both tops. The model holds no gate line, so it does not see this shift.
