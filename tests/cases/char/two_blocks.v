// test input of tests/test_specify.py: a model with two specify blocks
module tesmo_rbuf_4 (A, X, VGND);
	input A;
	output X;
	inout VGND;

	assign X = (VGND === 1'b0) ? A : 1'bx;

	specify
		(A => X) = (0.358, 0.375);
	endspecify

	specify
		(A => X) = (0.358, 0.375);
	endspecify
endmodule
