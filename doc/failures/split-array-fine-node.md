# split_array: extracted buses load the fine node beyond 32 fF

With the drawn array extracted into the fine_node bench the fixed capacitance of the fine node read 50.7 fF at tt and 51.7 fF at ss_cold, against 32 fF.
The schematic figures (30.5 fF and 31.5 fF) assumed 4 fF of wiring on each bus. The devices alone give 22.5 fF at tt, so the drawn buses add about 14 fF each. Most of it is the coupling of a bus to the vss shields and the well rings beside the switch row (about 5 fF), the top lines that run from each column to its switches (about 5 fF) and the gate lines crossing the buses (about 2 fF).
The first drawn switch row placed the P and N switches of a side in one band and read 59.9 fF at tt. Stacking the P band above the N band, so that each bus spans only its own eight switches, brought it to 50.7 fF. The row stays unmet on the extracted array.
