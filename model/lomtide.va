// Two-port behavioural model of the Lomtide LNA, one parameter set per mode.

`include "constants.vams"
`include "disciplines.vams"

module lomtide_lna(in, out, ref);
    inout in, out, ref;
    electrical in, out, ref;
    electrical core, tank;   // series RLC
    electrical band, band_q; // band-pass states, in volts

    (*type="instance"*) parameter integer logain = 0 from [0:1];

    // HIGH GAIN
    parameter real hg_rin = 50 from (0:inf);        // ohm
    parameter real hg_lin = 5n from (0:inf);        // H
    parameter real hg_cin = 1p from (0:inf);        // F
    parameter real hg_gain = 10 from (0:inf);       // open-circuit output over input voltage at f0
    parameter real hg_f0 = 2.45G from (0:inf);      // Hz
    parameter real hg_q = 2 from (0:inf);
    parameter real hg_a3 = 0;                       // 1/V^2, with a1 = 1
    parameter real hg_xlim = 1 from (0:inf);        // V, input limit
    parameter real hg_rout = 50 from (0:inf);       // ohm
    parameter real hg_cout = 0 from [0:inf);        // F
    parameter real hg_vnoise = 0 from [0:inf);      // V^2/Hz, in series with Zin
    parameter real hg_inoise = 0 from [0:inf);      // A^2/Hz, across the input

    // LOW GAIN
    parameter real lg_rin = 50 from (0:inf);
    parameter real lg_lin = 5n from (0:inf);
    parameter real lg_cin = 1p from (0:inf);
    parameter real lg_gain = 0.3 from (0:inf);
    parameter real lg_f0 = 2.45G from (0:inf);
    parameter real lg_q = 1 from (0:inf);
    parameter real lg_a3 = 0;
    parameter real lg_xlim = 0.5 from (0:inf);
    parameter real lg_rout = 50 from (0:inf);
    parameter real lg_cout = 0 from [0:inf);
    parameter real lg_vnoise = 0 from [0:inf);
    parameter real lg_inoise = 0 from [0:inf);

    real rin, lin, cin, gain, f0, q, a3, xlim, rout, cout, vnoise, inoise;
    real w0, x, ratio, xl, y;

    analog begin
        // MODE
        if (logain) begin
            rin = lg_rin; lin = lg_lin; cin = lg_cin;
            gain = lg_gain; f0 = lg_f0; q = lg_q;
            a3 = lg_a3; xlim = lg_xlim;
            rout = lg_rout; cout = lg_cout;
            vnoise = lg_vnoise; inoise = lg_inoise;
        end else begin
            rin = hg_rin; lin = hg_lin; cin = hg_cin;
            gain = hg_gain; f0 = hg_f0; q = hg_q;
            a3 = hg_a3; xlim = hg_xlim;
            rout = hg_rout; cout = hg_cout;
            vnoise = hg_vnoise; inoise = hg_inoise;
        end
        w0 = `M_TWO_PI * f0;

        // INPUT
        // Zin = rin + s lin + 1 / (s cin), with the input-referred noise pair
        I(in, ref) <+ white_noise(inoise, "input current");
        V(in, core) <+ white_noise(vnoise, "input voltage");
        V(core, tank) <+ rin * I(core, tank) + lin * ddt(I(core, tank));
        I(tank, ref) <+ cin * ddt(V(tank, ref));

        // CUBIC WITH SOFT LIMIT
        // The input is limited at xlim with an eighth-order knee, which adds no third-order term.
        x = V(in, ref);
        ratio = x / xlim;
        ratio = ratio * ratio;
        ratio = ratio * ratio;
        xl = x / pow(1 + ratio * ratio, 0.125);
        y = xl + a3 * xl * xl * xl;

        // BAND-PASS
        // H(s) = gain (w0/q) s / (s^2 + (w0/q) s + w0^2), two states scaled by w0
        I(band, ref) <+ ddt(V(band, ref)) / w0 + (V(band, ref) - gain * y) / q + V(band_q, ref);
        I(band_q, ref) <+ ddt(V(band_q, ref)) / w0 - V(band, ref);

        // OUTPUT
        // Zout = rout || cout, driven by the band-pass output as its open-circuit voltage
        I(out, ref) <+ (V(out, ref) - V(band, ref)) / rout + cout * ddt(V(out, ref));
    end
endmodule
