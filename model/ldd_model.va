`include "disciplines.vams"

module ldd_model(DINP, DINN, IREF, BIAS_EN, FAST_CHARGE, MUTE, OUTP, OUTN, VDD18, VDD33, VSS);
    inout DINP, DINN, IREF, BIAS_EN, FAST_CHARGE, MUTE, OUTP, OUTN, VDD18, VDD33, VSS;
    electrical DINP, DINN, IREF, BIAS_EN, FAST_CHARGE, MUTE, OUTP, OUTN, VDD18, VDD33, VSS;

    // state nodes, dimensionless: reference excess, bias lines, core mirror start, mute release,
    // switching-current filter
    electrical excess, line, line_slope, mirror, mirror_slope, core, core_slope, unmute, steer_first, steer;

    // reference and swing
    parameter real r_reference = 6e3 from (0:inf);
    parameter real ratio_modulation = 160 from (0:inf);
    parameter real ratio_standing = 1 from [0:inf);
    parameter real c_out = 200e-15 from [0:inf);
    parameter real v_compliance = 0.3 from (0:inf);

    // edges
    parameter real v_limit = 0.05 from (0:inf);
    parameter real tau_edge = 20e-12 from (0:inf);

    // reference, which overshoots when bias_en rises
    parameter real reference_kick = 0.1 from [0:inf);
    parameter real tau_reference = 8e-9 from (0:inf);

    // shared bias line (VBN, VBC)
    parameter real t_fast = 3e-9 from (0:inf);
    parameter real t_normal = 30e-9 from (0:inf);
    parameter real tau_fast = 1.5e-9 from (0:inf);
    parameter real tau_normal = 7.5e-9 from (0:inf);
    parameter real fast_kick = 0.02 from [0:1);
    parameter real theta_tail = 0.75 from (0:1);

    // core line (VBC_CORE)
    parameter real t_mirror = 3e-9 from (0:inf);
    parameter real t_core = 6e-9 from (0:inf);
    parameter real tau_core = 1.3e-9 from (0:inf);
    parameter real theta_core = 0.65 from (0:1);

    // fixed: discharge, smoothing, logic levels
    parameter real t_off = 1e-9 from (0:inf);
    parameter real smooth = 0.01 from (0:1);
    parameter real mirror_onset = 0.9 from (0:1);
    parameter real rate_floor = 1e-3 from (0:1);
    parameter real v_logic = 0.05 from (0:inf);

    // mute
    parameter real tau_mute = 1e-9 from (0:inf);

    // supply currents, active and powered down
    parameter real i18_active = 10e-3 from [0:inf);
    parameter real i18_down = 1e-6 from [0:inf);
    parameter real i33_active = 5e-3 from [0:inf);
    parameter real i33_down = 1e-6 from [0:inf);

    // Each first-order state is a capacitance c_state with a conductance c_state / tau, which keeps
    // its currents within the range of the circuit's own and the tolerances meaningful.
    parameter real c_state = 1e-12 from (0:inf);

    // The slope of each bias state is a node of its own, in share per t_unit, so that the state's
    // operating point is linear. A tanh of the distance to the settled level has no slope far from
    // it, and the first iteration of an operating point then found a singular matrix.
    parameter real g_state = 1e-3 from (0:inf);
    parameter real t_unit = 1e-9 from (0:inf);

    real threshold, enabled, fast, muted;
    real target, rate, knee, tail, mirror_rate, onset, core_rate, core_knee, opening, bias;
    real i_reference, i_standing, i_modulation, direction;

    analog function real overdrive;
        input x, knee;
        real x, knee;
        overdrive = 0.5 * (x + sqrt(x * x + knee * knee));
    endfunction

    analog begin
        // sequencer lines
        threshold = 0.5 * V(VDD18, VSS);
        enabled = 0.5 * (1 + tanh((V(BIAS_EN, VSS) - threshold) / v_logic));
        fast = 0.5 * (1 + tanh((V(FAST_CHARGE, VSS) - threshold) / v_logic));
        muted = 0.5 * (1 + tanh((V(MUTE, VSS) - threshold) / v_logic));

        // reference input
        I(IREF, VSS) <+ V(IREF, VSS) / r_reference;
        i_reference = V(IREF, VSS) / r_reference;

        // excess of the reference over its settled current, raised as bias_en rises
        I(excess) <+ c_state * ddt(V(excess)) - c_state * reference_kick * ddt(enabled);
        I(excess) <+ c_state / tau_reference * V(excess);
        target = enabled * (1 + V(excess));

        // shared line, as a share of its settled level: slews at rate and settles with the time
        // constant of its strength, pushed up as fast charge ends
        rate = enabled * (fast / t_fast + (1 - fast) / t_normal) + (1 - enabled) / t_off;
        knee = rate * (enabled * (fast * tau_fast + (1 - fast) * tau_normal) + (1 - enabled) * smooth * t_off);
        I(line_slope) <+ g_state * (V(line_slope) - t_unit * ddt(V(line)));
        I(line) <+ g_state * (sqrt(pow(target - V(line), 2) + knee * knee)
                              * (V(line_slope) + fast_kick * enabled * t_unit * ddt(fast))
                              - t_unit * rate * (target - V(line)));

        // tails and the core mirror's replica conduct in square law above theta_tail
        tail = pow(overdrive(V(line) - theta_tail, smooth) / (1 - theta_tail), 2);

        // the core mirror starts once the replica has pulled its gate down
        mirror_rate = enabled * (tail + rate_floor) / t_mirror + (1 - enabled) / t_off;
        I(mirror_slope) <+ g_state * (V(mirror_slope) - t_unit * ddt(V(mirror)));
        I(mirror) <+ g_state * (sqrt(pow(enabled - V(mirror), 2) + smooth * smooth) * V(mirror_slope)
                                - t_unit * mirror_rate * (enabled - V(mirror)));
        onset = pow(overdrive(V(mirror) - mirror_onset, smooth) / (1 - mirror_onset), 2);

        // core line, charged by the mirror of the replica's current
        core_rate = enabled * (tail * onset + rate_floor) / t_core + (1 - enabled) / t_off;
        core_knee = core_rate * (enabled * tau_core + (1 - enabled) * smooth * t_off);
        I(core_slope) <+ g_state * (V(core_slope) - t_unit * ddt(V(core)));
        I(core) <+ g_state * (sqrt(pow(enabled - V(core), 2) + core_knee * core_knee) * V(core_slope)
                              - t_unit * core_rate * (enabled - V(core)));

        // the core cascode conducts above theta_core of the core line and passes the tail current
        opening = overdrive(V(core) - theta_core, smooth) / (1 - theta_core);
        opening = opening - overdrive(opening - 1, smooth);
        bias = opening * (2 - opening) * tail;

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
