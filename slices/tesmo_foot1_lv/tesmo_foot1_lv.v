// tesmo_foot1_lv: plain single-device footer (sg13_lv_nmos, L = 0.13 um, VGND to VSS) and its
// always-on driver (G = not SLEEP). SLEEP = 0: the footer is on and
// holds the tile's VGND at 0. SLEEP = 1: the footer is off; VGND rises through the
// gated slices' leakage until they hold nothing, so the model drives VGND to x
// (second review, case 3: sleep erases the tile's state, and every gated model
// then reads x). An unknown SLEEP gives x too.
`timescale 1ns/1ps
`celldefine
module tesmo_foot1_lv (SLEEP, VGND);
	input SLEEP;
	inout VGND;

	// Function
	assign VGND = (SLEEP === 1'b0) ? 1'b0 : 1'bx;
endmodule
`endcelldefine
