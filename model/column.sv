`timescale 1ns/1ps

// Real-number model of the readout column. Times are in seconds and ns of simulation time,
// voltages in volts, currents in amperes. The defaults are the typical corner's, as the bench
// model_match derives them from the extracted quad and the master's and slave's schematics.
module column_model #(
    // pins
    parameter real VRST = 1.6,
    parameter real VCOL = 0.93,

    // pixel
    parameter real CINT = 643.1e-15,      // INT node: MIM, wiring and junctions
    parameter real R_RESET = 23.57e3,     // reset switch, across which the detector current drops
    parameter real DV_RELEASE = 1.92e-3,  // INT over VRST just after release, dark
    parameter real LOSS = 3.967e-3,       // share of the detector current lost at DET
    parameter real I_LOST = 95.3e-12,     // current lost at DET whatever the detector current
    parameter real I_SPEC = 259.9e-9,     // overflow device, specific current
    parameter real V_PINCH = 0.3995,      // overflow device, pinch-off voltage
    parameter real U_T = 25.865e-3,       // kT/q at the corner
    parameter real TEST_GAIN = 1.0,       // test current over ITEST, as designed
    parameter real TAU_TEST = 1.4e-6,     // estimate, under the 1.7 us that settling to 1% in 8 us allows

    // master and slave
    parameter real GAIN_MASTER = 1.001,   // Cint / Ca
    parameter real OFFSET_MASTER = 2.61e-3,
    parameter real GAIN_SLAVE = 0.99915,
    parameter real OFFSET_SLAVE = 1.41e-3,
    parameter real TAU_SLAVE = 15.5e-9,
    parameter real MASTER_MAX = 1.8,      // tops of the output ranges
    parameter real BUS_MAX = 1.762,

    parameter int unsigned VOID_FRAMES = 1,
    parameter int unsigned STEPS = 400    // integration steps a window
) (
    input  logic clk,
    input  logic rst_n,
    input  logic test_req,
    input  real  iph [16],                // detector current of read k, 0 where unbonded
    input  real  itest,
    output real  bus,
    output logic frame,
    output logic valid,
    output logic test_en,
    output real  int_end [16]             // INT of read k as its transfer switch closes
);

    localparam real NS = 1e-9;

    logic [15:0] rst;
    logic [15:0] tx;
    logic        mrst;
    logic [1:0]  track;
    logic [1:0]  sel;
    logic        cs;
    logic        cw;
    logic        col_hold;

    sequencer #(.VOID_FRAMES(VOID_FRAMES)) timing (.*);

    // overflow device from VDD into INT, source at INT: I = I_SPEC ln^2(1 + exp((V_PINCH - V_INT) / 2U_T))
    function automatic real overflow(input real v);
        real z;
        z = (V_PINCH - v) / (2.0 * U_T);
        z = (z > 30.0) ? z : $ln(1.0 + $exp(z));
        return I_SPEC * z * z;
    endfunction

    // charge into INT from a detector current i
    function automatic real injected(input real i);
        return (1.0 - LOSS) * i - I_LOST;
    endfunction

    // C dV/dt = -i_in + overflow(V), backward Euler with Newton at each step
    function automatic real integrate(input real v_start, input real i_in, input real t);
        real h, v, x, g, slope, step, ramp;

        // a straight ramp where the overflow device never carries a millionth of the current
        ramp = v_start - i_in * t / CINT;
        if (overflow(v_start) < 1e-6 * $abs(i_in) && overflow(ramp) < 1e-6 * $abs(i_in)) return ramp;

        h = t / STEPS;
        v = v_start;
        for (int n = 0; n < STEPS; n++) begin
            x = v;
            for (int k = 0; k < 20; k++) begin
                g = CINT * (x - v) / h + i_in - overflow(x);
                slope = CINT / h - (overflow(x + 1e-6) - overflow(x)) / 1e-6;
                step = g / slope;
                x = x - step;
                if (step < 1e-9 && step > -1e-9) break;
            end
            v = x;
        end
        return v;
    endfunction

    // test current of each pixel, settling from the TEST_EN edge; its mean over [t0, t1]
    real test_since;

    always @(posedge test_en) test_since = $realtime * NS;

    function automatic real test_current(input real t);
        if (!test_en) return 0.0;
        return TEST_GAIN * itest * (1.0 - $exp(-(t - test_since) / TAU_TEST));
    endfunction

    function automatic real test_mean(input real t0, input real t1);
        real settle;
        if (!test_en) return 0.0;
        settle = TAU_TEST * ($exp(-(t0 - test_since) / TAU_TEST) - $exp(-(t1 - test_since) / TAU_TEST));
        return TEST_GAIN * itest * (1.0 - settle / (t1 - t0));
    endfunction

    // pixels: release from VRST less the detector current's drop across the reset switch, then integrate
    real released [16];
    real closed [16];
    real v_release [16];
    real i_window [16];

    for (genvar k = 0; k < 16; k++) begin : pixel
        always @(negedge rst[k]) begin
            released[k] = $realtime * NS;
            v_release[k] = VRST - R_RESET * (iph[k] + test_current(released[k])) + DV_RELEASE;
        end

        always @(posedge tx[k]) begin
            real now;
            now = $realtime * NS;
            closed[k] = now;
            i_window[k] = injected(iph[k] + test_mean(released[k], now));
            int_end[k] = integrate(v_release[k], i_window[k], now - released[k]);
        end
    end

    // master: in reset except in phase B of clocks 2 to 17; as TX opens, the charge of Cint at VCOL
    // and what the detector drew while TX was closed. But for the release level, that is the pedestal
    // VCOL + GAIN_MASTER (VCOL - VRST) plus the swing scaled by Tw / Tint. TRACK, closed for the
    // whole clock and opening with TX, keeps it on the slave's hold capacitor.
    function automatic real window_end(input int k, input real now);
        return int_end[k] - i_window[k] * (now - closed[k]) / CINT;
    endfunction

    function automatic real clip(input real v, input real top);
        return (v > top) ? top : v;
    endfunction

    real         master;
    real         hold [2];
    logic [15:0] tx_before = '0;
    logic [1:0]  track_before = '0;

    always @(tx or track or mrst) begin
        real now;
        now = $realtime * NS;
        if (mrst) master = VCOL + OFFSET_MASTER;
        for (int k = 0; k < 16; k++) begin
            if (tx_before[k] && !tx[k]) master = clip(VCOL + GAIN_MASTER * (VCOL - window_end(k, now)) + OFFSET_MASTER,
                                                      MASTER_MAX);
        end
        for (int j = 0; j < 2; j++) begin
            if (track_before[j] && !track[j]) hold[j] = master;
        end
        tx_before = tx;
        track_before = track;
    end

    // slave: the selected hold, first order from the SEL edge, on the bus while CS is closed
    real target;
    real from_level;
    real selected_at;
    bit  settling = 1'b0;

    // the holds start at VCOL too, because SEL[1] puts hold 1 on the bus in clock 2 of the first
    // frame, before any TRACK has written it
    initial begin
        bus = VCOL;
        hold = '{VCOL, VCOL};
        from_level = VCOL;
        selected_at = 0.0;
    end

    always @(sel) begin
        from_level = bus;
        selected_at = $realtime * NS;
        settling = 1'b1;
    end

    // the bus is followed in 1 ns steps for twenty time constants, then left at its level
    always #1 begin
        if (settling && cs && sel != 2'b00) begin
            target = clip(VCOL + GAIN_SLAVE * (hold[sel[1]] - VCOL) + OFFSET_SLAVE, BUS_MAX);
            bus = target + (from_level - target) * $exp(-($realtime * NS - selected_at) / TAU_SLAVE);
            if ($realtime * NS - selected_at > 20.0 * TAU_SLAVE) settling = 1'b0;
        end
    end

endmodule
