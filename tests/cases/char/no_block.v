// test input of tests/test_specify.py: a model with no specify block, only the word in comments
module tesmo_rbuf_4 (A, X, VGND);
	input A;
	output X;
	inout VGND;

	// specify
	assign X = (VGND === 1'b0) ? A : 1'bx;
	// endspecify
endmodule
