`include "disciplines.vams"

module ldd_model(DINP, DINN, IREF, BIAS_EN, FAST_CHARGE, MUTE, OUTP, OUTN, VDD18, VDD33, VSS);
    inout DINP, DINN, IREF, BIAS_EN, FAST_CHARGE, MUTE, OUTP, OUTN, VDD18, VDD33, VSS;
    electrical DINP, DINN, IREF, BIAS_EN, FAST_CHARGE, MUTE, OUTP, OUTN, VDD18, VDD33, VSS;

    // state nodes, dimensionless: bias lines, mute release, switching-current filter
    electrical line, line_slope, unmute, steer_first, steer;

    // reference and swing
    parameter real r_reference = 6e3 from (0:inf);
    parameter real ratio_modulation = 160 from (0:inf);
    parameter real ratio_standing = 1 from [0:inf);
    parameter real c_out = 200e-15 from [0:inf);
    parameter real v_compliance = 0.3 from (0:inf);

    // edges
    parameter real v_limit = 0.05 from (0:inf);
    parameter real tau_edge = 20e-12 from (0:inf);

    // wake-up
    parameter real t_fast = 15e-9 from (0:inf);
    parameter real t_normal = 150e-9 from (0:inf);
    parameter real t_off = 1e-9 from (0:inf);
    parameter real line_threshold = 0.4 from (0:1);
    parameter real line_knee = 0.01 from (0:1);
    parameter real tau_mute = 1e-9 from (0:inf);
    parameter real v_logic = 0.05 from (0:inf);

    // supply currents, active and powered down
    parameter real i18_active = 10e-3 from [0:inf);
    parameter real i18_down = 1e-6 from [0:inf);
    parameter real i33_active = 5e-3 from [0:inf);
    parameter real i33_down = 1e-6 from [0:inf);

    // Each first-order state is a capacitance c_state with a conductance c_state / tau, which keeps
    // its currents within the range of the circuit's own and the tolerances meaningful.
    parameter real c_state = 1e-12 from (0:inf);

    // The line's slope is a node of its own, in share per t_unit, so that the line's operating
    // point is linear. A tanh of the distance to the settled line has no slope far from it, and the
    // first iteration of an operating point then found a singular matrix.
    parameter real g_state = 1e-3 from (0:inf);
    parameter real t_unit = 1e-9 from (0:inf);

    real threshold, enabled, fast, muted, rate, knee_distance, overdrive, bias;
    real i_reference, i_standing, i_modulation, direction;

    analog begin
        // sequencer lines
        threshold = 0.5 * V(VDD18, VSS);
        enabled = 0.5 * (1 + tanh((V(BIAS_EN, VSS) - threshold) / v_logic));
        fast = 0.5 * (1 + tanh((V(FAST_CHARGE, VSS) - threshold) / v_logic));
        muted = 0.5 * (1 + tanh((V(MUTE, VSS) - threshold) / v_logic));

        // reference input
        I(IREF, VSS) <+ V(IREF, VSS) / r_reference;
        i_reference = V(IREF, VSS) / r_reference;

        // bias lines, as a share of their settled level, charge at a constant rate and settle
        // within line_knee of bias_en: knee_distance * dline/dt = rate * (enabled - line)
        rate = enabled * (fast / t_fast + (1 - fast) / t_normal) + (1 - enabled) / t_off;
        knee_distance = sqrt(pow(enabled - V(line), 2) + line_knee * line_knee);
        I(line_slope) <+ g_state * (V(line_slope) - t_unit * ddt(V(line)));
        I(line) <+ g_state * (knee_distance * V(line_slope) - t_unit * rate * (enabled - V(line)));

        // tails conduct above line_threshold, in square law
        overdrive = 0.5 * (V(line) - line_threshold
                           + sqrt(pow(V(line) - line_threshold, 2) + line_knee * line_knee));
        bias = pow(overdrive / (1 - line_threshold), 2);

        // mute release
        I(unmute) <+ c_state * ddt(V(unmute));
        I(unmute) <+ c_state / tau_mute * (V(unmute) - (1 - muted));

        // limiting input, share of the modulation current on the OUTP side
        direction = 0.5 + 0.5 * V(unmute) * tanh(V(DINP, DINN) / v_limit);

        // second-order low-pass on the switching current
        I(steer_first) <+ c_state * ddt(V(steer_first));
        I(steer_first) <+ c_state / tau_edge * (V(steer_first) - direction);
        I(steer) <+ c_state * ddt(V(steer));
        I(steer) <+ c_state / tau_edge * (V(steer) - V(steer_first));

        // open-drain outputs
        i_modulation = ratio_modulation * i_reference * bias;
        i_standing = ratio_standing * i_reference * bias;
        I(OUTP, VSS) <+ (i_standing + i_modulation * V(steer)) * tanh(V(OUTP, VSS) / v_compliance);
        I(OUTN, VSS) <+ (i_standing + i_modulation * (1 - V(steer))) * tanh(V(OUTN, VSS) / v_compliance);
        I(OUTP, VSS) <+ c_out * ddt(V(OUTP, VSS));
        I(OUTN, VSS) <+ c_out * ddt(V(OUTN, VSS));

        // supplies
        I(VDD18, VSS) <+ i18_down + (i18_active - i18_down) * bias;
        I(VDD33, VSS) <+ i33_down + (i33_active - i33_down) * bias;
    end
endmodule
