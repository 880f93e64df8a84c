// tesmo_rbuf_4: gated routing buffer, A to X.
// VGND is the tile's virtual ground: X follows A while the tile's footer
// holds VGND low (active mode); with VGND not low (drowsy or sleep) the
// output is unknown, so a simulation that reads a sleeping tile sees x.
`timescale 1ns/1ps
`celldefine
module tesmo_rbuf_4 (A, X, VGND);
	input A;
	output X;
	inout VGND;

	// Function
	assign X = (VGND === 1'b0) ? A : 1'bx;

	// Timing
	specify
		// written by tesmo specify from lib/tesmo_typ_1p20V_25C.lib: table values at (0.3294 ns, 0.2592 pF)
		(A => X) = (0.358, 0.375);
	endspecify
endmodule
`endcelldefine
