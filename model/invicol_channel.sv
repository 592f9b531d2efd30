// ----------------------------------------------------------------------------
// invicol_channel.sv  Real-number model of the Invicol channel
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module invicol_channel #(
    // Summing node, feedback and bus
    parameter real    VREF          = 1.8,       // V
    parameter real    CF_HG         = 0.2e-12,   // F
    parameter real    CF_MID        = 0.4e-12,   // F
    parameter real    CF_BIN        = 0.8e-12,   // F
    parameter real    C_IN_HG       = 0.3e-12,   // F, amplifier input
    parameter real    C_IN_MID      = 0.3e-12,   // F
    parameter real    C_IN_BIN      = 0.3e-12,   // F
    parameter real    C_BUS         = 4.0e-12,   // F, rows off
    parameter real    C_PD          = 0.15e-12,  // F, each addressed photodiode

    // Open-loop gain against output level
    parameter real    A_PEAK        = 12000.0,
    parameter real    V_PEAK        = 1.3,       // V
    parameter real    V_SPAN        = 1.2,       // V
    parameter real    V_KNEE_LOW    = 0.30,      // V
    parameter real    W_KNEE_LOW    = 0.05,      // V
    parameter real    V_KNEE_HIGH   = 2.30,      // V
    parameter real    W_KNEE_HIGH   = 0.05,      // V
    parameter real    V_OUT_MIN     = 0.20,      // V
    parameter real    V_OUT_MAX     = 2.40,      // V

    // Settling
    parameter real    TAU_NS_HG     = 150.0,
    parameter real    TAU_NS_MID    = 120.0,
    parameter real    TAU_NS_BIN    = 100.0,
    parameter real    SLEW_V_US     = 10.0,

    // Pedestals
    parameter real    V_RESET_PED   = 0.0,       // V, output after the reset switch opens
    parameter real    Q_ROW         = 0.0,       // C, into the bus at each address edge

    // Share of a pixel's charge that crosses to the bus through its coupling
    // to the column while its row is off, and is lost to the next reset
    parameter real    PD_SHARE      = 0.0,

    // Hold stage, held = out + offset + (gain - 1) (out - VREF)
    parameter real    HOLD_GAIN_R   = 1.0,
    parameter real    HOLD_OFFSET_R = 0.0,       // V
    parameter real    HOLD_GAIN_S   = 1.0,
    parameter real    HOLD_OFFSET_S = 0.0,       // V

    // Followers, v = shift + gain (held - VREF) + curvature (held - VREF)^2
    parameter real    FOL_SHIFT     = 2.8,       // V
    parameter real    FOL_GAIN      = 1.0,
    parameter real    FOL_CURV      = 0.0,       // 1/V

    // Noise estimate from .noise and kT/C terms, electrons rms at the input,
    // drawn once a row. ngspice has no periodic noise analysis, so this is an
    // estimate and not a simulated noise.
    parameter real    NOISE_E_HG    = 0.0,
    parameter real    NOISE_E_MID   = 0.0,
    parameter real    NOISE_E_BIN   = 0.0,
    parameter integer SEED          = 1
) (
    input  real  q0,          // C, photodiode charge of each pixel at its address edge
    input  real  q1,
    input  real  q2,
    input  real  q3,
    input  logic [3:0] row,
    input  logic rst,
    input  logic bin,
    input  logic bin2,        // middle range while bin is low
    input  logic shr,
    input  logic shs,
    input  logic probe,       // a rising edge updates out, for a trace
    output real  out,         // V, amplifier output at the last clock or probe event
    output real  moved,       // C, charge that crossed from the bus at the last transfer
    output real  vr,          // V, buffered reset level
    output real  vs           // V, buffered signal level
);

    localparam real ELECTRON = 1.602176634e-19;
    localparam integer STEPS = 32;

    real    out_start;
    real    out_final;
    realtime t_step;
    real    held_r;
    real    held_s;
    integer seed_state;

    // ========================================================================
    // Range
    // ========================================================================

    // bin alone selects binning, bin2 the middle range when bin is low
    function automatic real range_value(input real high_gain, input real middle,
                                        input real binning);
        range_value = bin ? binning : (bin2 ? middle : high_gain);
    endfunction

    function automatic real tau_ns();
        tau_ns = range_value(TAU_NS_HG, TAU_NS_MID, TAU_NS_BIN);
    endfunction

    // ========================================================================
    // Amplifier
    // ========================================================================

    // 1/A grows with the square of the distance from the best level, and
    // exponentially as each output cascode leaves saturation
    function automatic real open_loop_gain(input real v);
        open_loop_gain = A_PEAK / (1.0 + ((v - V_PEAK) / V_SPAN) ** 2
                                       + $exp((V_KNEE_LOW - v) / W_KNEE_LOW)
                                       + $exp((v - V_KNEE_HIGH) / W_KNEE_HIGH));
    endfunction

    // Input shift for an output fall from v_start by s: the integral of dv / A(v)
    function automatic real input_shift(input real v_start, input real s);
        real h, sum, v;
        h   = s / STEPS;
        sum = 0.5 * (1.0 / open_loop_gain(v_start) + 1.0 / open_loop_gain(v_start - s));
        for (int k = 1; k < STEPS; k++) begin
            v = v_start - k * h;
            sum += 1.0 / open_loop_gain(v);
        end
        input_shift = sum * h;
    endfunction

    // Output fall s for charge q, from Cf s + (C_node + Cf) Vx(s) = q by
    // Newton's method, held inside the swing. A negative charge (a dark row's
    // noise) lifts the output.
    function automatic real output_fall(input real v_start, input real q, input real cf,
                                        input real c_node);
        real s, s_low, s_high, error, slope;
        s_low  = v_start - V_OUT_MAX;
        s_high = v_start - V_OUT_MIN;
        s      = q / cf;
        for (int k = 0; k < 8; k++) begin
            s     = s < s_low ? s_low : (s > s_high ? s_high : s);
            error = cf * s + (c_node + cf) * input_shift(v_start, s) - q;
            slope = cf + (c_node + cf) / open_loop_gain(v_start - s);
            s     = s - error / slope;
        end
        output_fall = s < s_low ? s_low : (s > s_high ? s_high : s);
    endfunction

    function automatic real clip(input real v);
        clip = v < V_OUT_MIN ? V_OUT_MIN : (v > V_OUT_MAX ? V_OUT_MAX : v);
    endfunction

    // Slew at SLEW_V_US until the error is SLEW * tau, then exponential
    function automatic real settled(input real v_start, input real v_final, input real tau,
                                    input real t_ns);
        real direction, magnitude, slew, knee, t_slew;
        direction = v_final >= v_start ? 1.0 : -1.0;
        magnitude = direction * (v_final - v_start);
        slew      = SLEW_V_US * 1e-3;
        knee      = slew * tau;
        t_slew    = magnitude > knee ? (magnitude - knee) / slew : 0.0;
        if (t_ns < t_slew)
            settled = v_start + direction * slew * t_ns;
        else
            settled = v_final - direction * (magnitude > knee ? knee : magnitude)
                                * $exp(-(t_ns - t_slew) / tau);
    endfunction

    function automatic real output_now();
        output_now = rst ? VREF : settled(out_start, out_final, tau_ns(), $realtime - t_step);
    endfunction

    // ========================================================================
    // Noise
    // ========================================================================

    function automatic real normal();
        real u1, u2;
        u1 = ($unsigned($random(seed_state)) + 0.5) / 4294967296.0;
        u2 = ($unsigned($random(seed_state)) + 0.5) / 4294967296.0;
        normal = $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // ========================================================================
    // Hold stage and followers
    // ========================================================================

    function automatic real follower(input real held);
        follower = FOL_SHIFT + FOL_GAIN * (held - VREF) + FOL_CURV * (held - VREF) ** 2;
    endfunction

    // ========================================================================
    // Row sequence
    // ========================================================================

    initial begin
        seed_state = SEED;
        out_start  = VREF;
        out_final  = VREF;
        t_step     = 0;
        held_r     = VREF;
        held_s     = VREF;
        out        = VREF;
        moved      = 0.0;
        vr         = follower(VREF);
        vs         = follower(VREF);
    end

    always @(posedge rst) begin
        out_start = VREF;
        out_final = VREF;
        out       = VREF;
    end

    always @(negedge rst) begin
        out_start = VREF + V_RESET_PED;
        out_final = out_start;
        t_step    = $realtime;
        out       = out_start;
    end

    // Rows that rise together are read as one transfer.
    always @(posedge row[0] or posedge row[1] or posedge row[2] or posedge row[3]) begin
        real q, cf, c_node, noise_e;
        int  addressed;
        #0.001;
        if (!rst) begin
            addressed = row[0] + row[1] + row[2] + row[3];
            q         = (1.0 - PD_SHARE) * ((row[0] ? q0 : 0.0) + (row[1] ? q1 : 0.0)
                                         + (row[2] ? q2 : 0.0) + (row[3] ? q3 : 0.0));
            cf        = range_value(CF_HG, CF_MID, CF_BIN);
            noise_e   = range_value(NOISE_E_HG, NOISE_E_MID, NOISE_E_BIN);
            q         = q + addressed * Q_ROW + noise_e * ELECTRON * normal();
            c_node    = range_value(C_IN_HG, C_IN_MID, C_IN_BIN) + C_BUS + addressed * C_PD;
            out_start = output_now();
            out_final = clip(out_start - output_fall(out_start, q, cf, c_node));
            t_step    = $realtime;

            // What stays behind on the bus and the addressed photodiodes is
            // the loss; the rest crossed into the amplifier.
            moved = q - (C_BUS + addressed * C_PD) * input_shift(out_start, out_start - out_final);
        end
    end

    always @(posedge probe) out = output_now();

    always @(negedge shr) begin
        out    = output_now();
        held_r = out + HOLD_OFFSET_R + (HOLD_GAIN_R - 1.0) * (out - VREF);
        vr     = follower(held_r);
    end

    always @(negedge shs) begin
        out    = output_now();
        held_s = out + HOLD_OFFSET_S + (HOLD_GAIN_S - 1.0) * (out - VREF);
        vs     = follower(held_s);
    end

endmodule
