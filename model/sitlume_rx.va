// Sitlume receiver, photodiode current to CML output
`include "constants.vams"
`include "disciplines.vams"

module sitlume_rx(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;

    // Every internal node carries a voltage on a 1 ohm conductance, so each line
    // below reads as one equation: V(node) = right-hand side.
    electrical drive, wander, tia_pole, tia_node, tia_slope, tia_out;
    electrical la1_node, la1_slope, la2_node, la2_slope, buffer_node, buffer_slope;

    // input
    parameter real input_resistance = 50 from (0:inf);
    parameter real input_noise_density = 0 from [0:inf);

    // TIA: signed transimpedance, coupling high-pass, input pole, shunt-peaked load
    parameter real transimpedance = 500;
    parameter real coupling_corner = 4e6 from (0:inf);
    parameter real input_pole = 20e9 from (0:inf);
    parameter real load_time_constant = 20e-12 from (0:inf);
    parameter real peaking_ratio = 0.41 from [0:inf);
    parameter real tia_noise_density = 0 from [0:inf);

    // limiting stages and buffer: gain (negative when inverting), output amplitude, second-order load,
    // and the zero of the feedforward through the gate-drain and neutralization capacitors
    parameter real la1_gain = 3;
    parameter real la1_swing = 0.3 from (0:inf);
    parameter real la1_natural_frequency = 10e9 from (0:inf);
    parameter real la1_quality = 0.6 from (0:inf);
    parameter real la1_zero = 20e9 from (0:inf);
    parameter real la2_gain = 3;
    parameter real la2_swing = 0.3 from (0:inf);
    parameter real la2_natural_frequency = 10e9 from (0:inf);
    parameter real la2_quality = 0.6 from (0:inf);
    parameter real la2_zero = 20e9 from (0:inf);
    parameter real buffer_gain = 1.5;
    parameter real buffer_swing = 0.3 from (0:inf);
    parameter real buffer_natural_frequency = 10e9 from (0:inf);
    parameter real buffer_quality = 0.6 from (0:inf);
    parameter real buffer_zero = 20e9 from (0:inf);

    // output
    parameter real output_common_mode = 0.9;
    parameter real output_resistance = 1 from (0:inf);

    real photocurrent, tau_coupling, tau_input;
    real w_la1, w_la2, w_buffer;
    real la1_out, la2_out, buffer_out;

    analog begin
        tau_coupling = 1 / (2 * `M_PI * coupling_corner);
        tau_input = 1 / (2 * `M_PI * input_pole);
        w_la1 = 2 * `M_PI * la1_natural_frequency;
        w_la2 = 2 * `M_PI * la2_natural_frequency;
        w_buffer = 2 * `M_PI * buffer_natural_frequency;

        // input: both pins sit on input_resistance, the difference of their currents is the signal
        I(inp) <+ V(inp) / input_resistance;
        I(inn) <+ V(inn) / input_resistance;
        photocurrent = (V(inp) - V(inn)) / input_resistance;

        // TIA drive, with the input-referred noise current
        I(drive) <+ V(drive) - transimpedance * photocurrent;
        I(drive) <+ white_noise(pow(transimpedance * input_noise_density, 2), "input");

        // coupling capacitors: the low-pass part is taken away
        I(wander) <+ V(wander) + tau_coupling * ddt(V(wander)) - V(drive);

        // CG input pole
        I(tia_pole) <+ V(tia_pole) + tau_input * ddt(V(tia_pole)) - (V(drive) - V(wander));

        // shunt-peaked load, Z/R = (1 + s m tau) / (1 + s tau + s^2 m tau^2) with m = L / (R^2 C)
        I(tia_slope) <+ V(tia_slope) - load_time_constant * ddt(V(tia_node));
        I(tia_node) <+ V(tia_node) + V(tia_slope) + peaking_ratio * load_time_constant * ddt(V(tia_slope))
                       - V(tia_pole);
        I(tia_out) <+ V(tia_out) - (V(tia_node) + peaking_ratio * V(tia_slope));
        I(tia_out) <+ white_noise(pow(tia_noise_density, 2), "tia");

        // limiting stages: tanh current steering into a second-order load, out = node (1 + s / zero)
        I(la1_slope) <+ V(la1_slope) - ddt(V(la1_node)) / w_la1;
        I(la1_node) <+ V(la1_node) + V(la1_slope) / la1_quality + ddt(V(la1_slope)) / w_la1
                       - la1_swing * tanh(la1_gain * V(tia_out) / la1_swing);
        la1_out = V(la1_node) + w_la1 / (2 * `M_PI * la1_zero) * V(la1_slope);

        I(la2_slope) <+ V(la2_slope) - ddt(V(la2_node)) / w_la2;
        I(la2_node) <+ V(la2_node) + V(la2_slope) / la2_quality + ddt(V(la2_slope)) / w_la2
                       - la2_swing * tanh(la2_gain * la1_out / la2_swing);
        la2_out = V(la2_node) + w_la2 / (2 * `M_PI * la2_zero) * V(la2_slope);

        I(buffer_slope) <+ V(buffer_slope) - ddt(V(buffer_node)) / w_buffer;
        I(buffer_node) <+ V(buffer_node) + V(buffer_slope) / buffer_quality + ddt(V(buffer_slope)) / w_buffer
                          - buffer_swing * tanh(buffer_gain * la2_out / buffer_swing);
        buffer_out = V(buffer_node) + w_buffer / (2 * `M_PI * buffer_zero) * V(buffer_slope);

        // CML output about its common mode
        I(outp) <+ (V(outp) - output_common_mode - buffer_out / 2) / output_resistance;
        I(outn) <+ (V(outn) - output_common_mode + buffer_out / 2) / output_resistance;
    end
endmodule
