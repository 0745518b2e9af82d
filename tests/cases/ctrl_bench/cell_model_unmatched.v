module case_inverter (Y, A);
	output Y;
	input A;

	not (Y, A);

	specify
		(A => Y) = (0.0, 0.0);
endmodule
