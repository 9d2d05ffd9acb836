# split_array: extracted buses load the fine node beyond 32 fF

With the drawn array extracted into the fine_node bench the fixed capacitance of the fine node read 50.7 fF at tt and 51.7 fF at ss_cold, against 32 fF.
The schematic figures (30.5 fF and 31.5 fF) assumed 4 fF of wiring on each bus. The switch devices and the comparator input alone give 22.5 fF at tt, so the drawn buses added about 14 fF each. Most of it was the coupling of a bus to the vss and vdd taps and the substrate beside the switch row, the top lines that run from each column to its switches, and the gate lines crossing the buses.
The first drawn switch row placed the P and N switches of a side in one band and read 59.9 fF at tt. Stacking the P band above the N band brought it to 50.7 fF. The taps were then moved to the far side of each band, the switch strips were drawn on li with contacts over 40 % of each finger, the pfet sources were joined on li so that each drain reaches the bus on metal1 without passing between source risers, and the buses were narrowed to 0.17 um.
The extracted node now reads 40.9 fF at tt and 41.9 fF at ss_cold (`signoff sim signoff/sar8.toml fine_node`), with 8.2 fF of wiring on X and 9.3 fF on Y. About half of that wiring is the fringe of the bus and its drain risers to the substrate and well, which neither a higher bus metal nor a longer drain riser reduced. The row stays unmet.
