* ============================================================================
* behavioural_cells.spice  ideal buffers in place of the kit cells
* ============================================================================

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
Bx X VGND V = v(A,VGND) > v(VPWR,VGND) / 2 ? v(VPWR,VGND) : 0
.ends

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
Bx X VGND V = v(A,VGND) > v(VPWR,VGND) / 2 ? v(VPWR,VGND) : 0
.ends

.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
Bx X VGND V = v(A,VGND) > v(VPWR,VGND) / 2 ? v(VPWR,VGND) : 0
.ends
