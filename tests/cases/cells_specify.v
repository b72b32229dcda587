// Cell models in the kit's layout, written for the unit tests
`timescale 1ns/10ps
`celldefine
module sample_dff (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	reg notifier;
	wire delayed_D, delayed_RESET_B, delayed_CLK;

	not (reset, delayed_RESET_B);
	sample_udp (Q, notifier, delayed_CLK, delayed_D, reset);

	specify
		ifnone 
			(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
	endspecify
endmodule
`endcelldefine

`celldefine
module sample_inv (Y, A);
	output Y;
	input A;

	not (Y, A);

	specify
		(A => Y) = (0.0,0.0);
	endspecify
endmodule
`endcelldefine
