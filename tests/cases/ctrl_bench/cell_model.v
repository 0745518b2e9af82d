module case_inverter (Y, A);
	output Y;
	input A;

	not (Y, A);

	specify
		(A => Y) = (0.0, 0.0);
	endspecify
endmodule

module case_gate (Q, EN, D);
	output Q;
	input EN, D;
	reg notifier;
	wire delayed_D, delayed_EN;

	and (Q, delayed_EN, delayed_D);

	specify
		(posedge EN => (Q : D)) = (0.0, 0.0);
		$setuphold (negedge EN, posedge D, 0.0, 0.0, notifier,,, delayed_EN, delayed_D);
	endspecify
endmodule
