// tesmo_foot1_hv: plain single-device footer (sg13_hv_nmos, VGND to VSS) and its
// always-on driver (G = not SLEEP). SLEEP = 0: the footer is on and holds the tile's
// VGND at 0. SLEEP = 1: the footer is off and does not drive VGND (z): VGND then floats
// up through the gated slices' leakage, and their models (tesmo_rbuf_4: X is x unless
// VGND === 0) read it as not low. z rather than x, so that the footer's model claims
// nothing it does not drive. An unknown SLEEP gives an unknown VGND (x).
`timescale 1ns/1ps
`celldefine
module tesmo_foot1_hv (SLEEP, VGND);
	input SLEEP;
	inout VGND;

	// Function
	assign VGND = (SLEEP === 1'b0) ? 1'b0 : (SLEEP === 1'b1) ? 1'bz : 1'bx;
endmodule
`endcelldefine
