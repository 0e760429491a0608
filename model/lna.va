`include "constants.vams"
`include "disciplines.vams"

module lna(rf_in, rf_out, vdd, vss, pd, low_gain);
    inout rf_in, rf_out, vdd, vss, pd, low_gain;
    electrical rf_in, rf_out, vdd, vss, pd, low_gain;
    electrical pad, series, miller, gate, middle, tank;

    branch (rf_in, pad) input_noise;
    branch (series, miller) miller_coil;
    branch (miller, gate) input_coil;
    branch (middle, vss) middle_coil;
    branch (tank, vss) output_coil;

    // input match
    (* type="instance" *) parameter real pad_capacitance = 150f from [0:inf);
    (* type="instance" *) parameter real input_resistance = 50 from (0:inf);
    (* type="instance" *) parameter real input_inductance = 2.7n from (0:inf);
    (* type="instance" *) parameter real gate_capacitance = 310f from (0:inf);
    (* type="instance" *) parameter real miller_resistance = 1 from (0:inf);
    (* type="instance" *) parameter real miller_frequency = 5.5G from (0:inf);
    (* type="instance" *) parameter real miller_q = 1 from (0:inf);

    // band-pass between the stages
    (* type="instance" *) parameter real middle_frequency = 5.5G from (0:inf);
    (* type="instance" *) parameter real middle_q = 1 from (0:inf);

    // output match
    (* type="instance" *) parameter real output_conductance = 10m from (0:inf);
    (* type="instance" *) parameter real output_capacitance = 1p from (0:inf);
    (* type="instance" *) parameter real output_inductance = 0.6n from (0:inf);
    (* type="instance" *) parameter real coupling_capacitance = 2p from (0:inf);

    // gain and compression
    (* type="instance" *) parameter real a1 = 0.1 from [0:inf);
    (* type="instance" *) parameter real a3 = 0 from [0:inf);

    // noise densities, V^2/Hz and A^2/Hz
    (* type="instance" *) parameter real input_noise_voltage = 0 from [0:inf);
    (* type="instance" *) parameter real output_noise_current = 0 from [0:inf);

    // low-gain mode, the same elements
    (* type="instance" *) parameter real pad_capacitance_low = 150f from [0:inf);
    (* type="instance" *) parameter real input_resistance_low = 50 from (0:inf);
    (* type="instance" *) parameter real input_inductance_low = 2.7n from (0:inf);
    (* type="instance" *) parameter real gate_capacitance_low = 310f from (0:inf);
    (* type="instance" *) parameter real miller_resistance_low = 1 from (0:inf);
    (* type="instance" *) parameter real miller_frequency_low = 5.5G from (0:inf);
    (* type="instance" *) parameter real miller_q_low = 1 from (0:inf);
    (* type="instance" *) parameter real middle_frequency_low = 5.5G from (0:inf);
    (* type="instance" *) parameter real middle_q_low = 1 from (0:inf);
    (* type="instance" *) parameter real output_conductance_low = 10m from (0:inf);
    (* type="instance" *) parameter real output_capacitance_low = 1p from (0:inf);
    (* type="instance" *) parameter real output_inductance_low = 0.6n from (0:inf);
    (* type="instance" *) parameter real coupling_capacitance_low = 2p from (0:inf);
    (* type="instance" *) parameter real a1_low = 12.5m from [0:inf);
    (* type="instance" *) parameter real a3_low = 0 from [0:inf);
    (* type="instance" *) parameter real input_noise_voltage_low = 0 from [0:inf);
    (* type="instance" *) parameter real output_noise_current_low = 0 from [0:inf);

    // supply
    (* type="instance" *) parameter real supply_current = 11m from [0:inf);

    analog function real blend;
        input high, low, weight;
        real high, low, weight;
        blend = high + weight * (low - high);
    endfunction

    real on, low, cpad, rin, lin, cgs, rm, wm, qm, wmid, qmid, gout, cout, lout, cc, g1, g3, vn, in;
    real x, y, turning;

    analog begin
        on = 0.5 * (1 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / 20m));
        low = 0.5 * (1 + tanh((V(low_gain, vss) - 0.5 * V(vdd, vss)) / 20m));

        // elements of the mode
        // each is blended from its two sets, because a switched set would need an event
        cpad = blend(pad_capacitance, pad_capacitance_low, low);
        rin = blend(input_resistance, input_resistance_low, low);
        lin = blend(input_inductance, input_inductance_low, low);
        cgs = blend(gate_capacitance, gate_capacitance_low, low);
        rm = blend(miller_resistance, miller_resistance_low, low);
        wm = `M_TWO_PI * blend(miller_frequency, miller_frequency_low, low);
        qm = blend(miller_q, miller_q_low, low);
        wmid = `M_TWO_PI * blend(middle_frequency, middle_frequency_low, low);
        qmid = blend(middle_q, middle_q_low, low);
        gout = blend(output_conductance, output_conductance_low, low);
        cout = blend(output_capacitance, output_capacitance_low, low);
        lout = blend(output_inductance, output_inductance_low, low);
        cc = blend(coupling_capacitance, coupling_capacitance_low, low);
        g1 = blend(a1, a1_low, low);
        g3 = blend(a3, a3_low, low);
        vn = blend(input_noise_voltage, input_noise_voltage_low, low);
        in = blend(output_noise_current, output_noise_current_low, low);

        // pad capacitance, then series r, l and c
        // the resistors stand for gm ls / cgs and the loss reflected by cgd, so they make no noise
        V(input_noise) <+ white_noise(vn, "input");
        I(pad, vss) <+ cpad * ddt(V(pad, vss));
        I(pad, series) <+ V(pad, series) / rin;

        // stage 1's drain tank seen through cgd, a parallel resonator in series
        I(series, miller) <+ V(series, miller) / rm + qm / (wm * rm) * ddt(V(series, miller));
        V(miller_coil) <+ rm / (wm * qm) * ddt(I(miller_coil));
        V(input_coil) <+ lin * ddt(I(input_coil));
        I(gate, vss) <+ cgs * ddt(V(gate, vss));

        // band-pass on a 1 ohm tank, unity gain at its centre
        I(middle, vss) <+ V(gate, vss);
        I(middle, vss) <+ V(middle, vss) + qmid / wmid * ddt(V(middle, vss));
        V(middle_coil) <+ 1 / (wmid * qmid) * ddt(I(middle_coil));

        // y = g1 x - g3 x^3, held at its peak beyond the turning point
        // so that value and slope stay continuous in large-signal runs
        x = V(middle, vss);
        y = g1 * x - g3 * x * x * x;
        if (g3 > 0) begin
            turning = sqrt(g1 / (3 * g3));
            if (x > turning)
                y = 2.0 / 3.0 * g1 * turning;
            else if (x < -turning)
                y = -2.0 / 3.0 * g1 * turning;
        end
        I(tank, vss) <+ on * y;
        I(tank, vss) <+ white_noise(on * in, "output");

        // parallel tank, coupled to the pin
        I(tank, vss) <+ gout * V(tank, vss) + cout * ddt(V(tank, vss));
        V(output_coil) <+ lout * ddt(I(output_coil));
        I(tank, rf_out) <+ cc * ddt(V(tank, rf_out));

        I(vdd, vss) <+ on * supply_current;
    end
endmodule
