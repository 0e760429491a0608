`include "constants.vams"
`include "disciplines.vams"

module lna(rf_in, rf_out, vdd, vss, pd);
    inout rf_in, rf_out, vdd, vss, pd;
    electrical rf_in, rf_out, vdd, vss, pd;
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

    // supply
    (* type="instance" *) parameter real supply_current = 11m from [0:inf);

    real miller_omega, omega, on, x, y, turning;

    analog begin
        miller_omega = `M_TWO_PI * miller_frequency;
        omega = `M_TWO_PI * middle_frequency;
        on = 0.5 * (1 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / 20m));

        // pad capacitance, then series r, l and c
        // the resistors stand for gm ls / cgs and the loss reflected by cgd, so they make no noise
        V(input_noise) <+ white_noise(input_noise_voltage, "input");
        I(pad, vss) <+ pad_capacitance * ddt(V(pad, vss));
        I(pad, series) <+ V(pad, series) / input_resistance;

        // stage 1's drain tank seen through cgd, a parallel resonator in series
        I(series, miller) <+ V(series, miller) / miller_resistance
            + miller_q / (miller_omega * miller_resistance) * ddt(V(series, miller));
        V(miller_coil) <+ miller_resistance / (miller_omega * miller_q) * ddt(I(miller_coil));
        V(input_coil) <+ input_inductance * ddt(I(input_coil));
        I(gate, vss) <+ gate_capacitance * ddt(V(gate, vss));

        // band-pass on a 1 ohm tank, unity gain at its centre
        I(middle, vss) <+ V(gate, vss);
        I(middle, vss) <+ V(middle, vss) + middle_q / omega * ddt(V(middle, vss));
        V(middle_coil) <+ 1 / (omega * middle_q) * ddt(I(middle_coil));

        // y = a1 x - a3 x^3, held at its peak beyond the turning point
        // so that value and slope stay continuous in large-signal runs
        x = V(middle, vss);
        y = a1 * x - a3 * x * x * x;
        if (a3 > 0) begin
            turning = sqrt(a1 / (3 * a3));
            if (x > turning)
                y = 2.0 / 3.0 * a1 * turning;
            else if (x < -turning)
                y = -2.0 / 3.0 * a1 * turning;
        end
        I(tank, vss) <+ on * y;
        I(tank, vss) <+ white_noise(on * output_noise_current, "output");

        // parallel tank, coupled to the pin
        I(tank, vss) <+ output_conductance * V(tank, vss) + output_capacitance * ddt(V(tank, vss));
        V(output_coil) <+ output_inductance * ddt(I(output_coil));
        I(tank, rf_out) <+ coupling_capacitance * ddt(V(tank, rf_out));

        I(vdd, vss) <+ on * supply_current;
    end
endmodule
