// furrow_amp macromodel: two transconductance stages with Black's R-C compensation
`include "constants.vams"
`include "disciplines.vams"

module furrow_amp(vdd, vss, inp, inn, out);
	inout vdd, vss, inp, inn, out;
	electrical vdd, vss, inp, inn, out;
	electrical inp_noisy, n1, zero;

	// input
	parameter real cin = 1e-12 from [0:inf);            // between inp and inn
	parameter real noise_white = 8e-9 from [0:inf);     // V/rtHz
	parameter real noise_flicker = 1e-12 from [0:inf);  // the density is this over f^noise_exponent
	parameter real noise_exponent = 1 from (0:3);

	// first stage
	parameter real gm1 = 1.5e-3 from (0:inf);
	parameter real ro1 = 1e6 from (0:inf);
	parameter real c1 = 1e-12 from [0:inf);
	parameter real i_tail = 300e-6 from (0:inf);
	parameter real v_n1 = 0.8;                          // n1 at the operating point

	// second stage
	parameter real gm6 = 7.5e-3 from (0:inf);
	parameter real ro2 = 50e3 from (0:inf);
	parameter real c2 = 1e-12 from [0:inf);
	parameter real i_source = 900e-6 from (0:inf);     // the most that M7 sources
	parameter real i_sink = 5e-3 from (0:inf);         // the most that M6 sinks, less M7
	parameter real v_out = 1.0;                         // out at the operating point

	// compensation
	parameter real cc = 10e-12 from (0:inf);
	parameter real rz = 600 from (0:inf);

	// swing and supply
	parameter real v_low = 0.1;
	parameter real v_high = 3.2;
	parameter real i_supply = 1.2e-3 from [0:inf);

	// The clamp is a soft diode to each swing limit, with a 10 mV knee and 1 S beyond it. These
	// two set its shape and are no circuit figures. The output stops within a few tens of mV of
	// each limit whatever current the second stage gives, and the clamp draws under 1 pA once the
	// output is 0.25 V inside.
	parameter real clamp_knee = 0.01 from (0:inf);
	parameter real clamp_conductance = 1 from (0:inf);

	real v_diff, v_gate, i_stage1, i_stage2, over, under;

	analog begin
		// input capacitance and input-referred noise
		I(inp, inn) <+ cin * ddt(V(inp, inn));
		V(inp, inp_noisy) <+ white_noise(noise_white * noise_white, "white")
			+ flicker_noise(noise_flicker, noise_exponent, "flicker");

		// first stage, inverting from inp to n1, with the tail current as its limit
		v_diff = V(inp_noisy, inn);
		i_stage1 = i_tail * tanh(gm1 * v_diff / i_tail);
		I(n1, vss) <+ i_stage1 + (V(n1, vss) - v_n1) / ro1 + c1 * ddt(V(n1, vss));

		// second stage, sourcing at most i_source and sinking at most i_sink
		v_gate = V(n1, vss) - v_n1;
		if (v_gate < 0)
			i_stage2 = i_source * tanh(gm6 * v_gate / i_source);
		else
			i_stage2 = i_sink * tanh(gm6 * v_gate / i_sink);
		I(out, vss) <+ i_stage2 + (V(out, vss) - v_out) / ro2 + c2 * ddt(V(out, vss));

		// C_c in series with R_z from out to n1
		I(out, zero) <+ V(out, zero) / rz;
		I(zero, n1) <+ cc * ddt(V(zero, n1));

		// output swing, with ln(1 + exp(x)) written so that exp cannot overflow
		over = (V(out, vss) - v_high) / clamp_knee;
		under = (v_low - V(out, vss)) / clamp_knee;
		over = max(over, 0) + ln(1 + exp(-abs(over)));
		under = max(under, 0) + ln(1 + exp(-abs(under)));
		I(out, vss) <+ clamp_conductance * clamp_knee * (over - under);

		// idle supply current
		I(vdd, vss) <+ i_supply;
	end
endmodule
