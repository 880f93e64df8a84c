// tesmo_foot1_lv: plain footer (sg13_lv_nmos, VGND to VSS) and its always-on driver
// SLEEP = 0 holds VGND at 0. SLEEP = 1 leaves VGND to the gated slices' leakage,
// which erases their state, so the model drives VGND to x and every gated model
// then reads x; an unknown SLEEP gives x too.
`timescale 1ns/1ps
`celldefine
module tesmo_foot1_lv (SLEEP, VGND);
	input SLEEP;
	inout VGND;

	// Function
	assign VGND = (SLEEP === 1'b0) ? 1'b0 : 1'bx;
endmodule
`endcelldefine
