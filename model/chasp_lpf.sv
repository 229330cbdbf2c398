`timescale 1ps/1fs

module chasp_lpf (
    input  real i_in,
    output real v_out
);

    `include "chasp_param.svh"

    real r_ohm;
    real c1_f;
    real c2_f;
    real step_ps;

    // total charge on both capacitors and the voltage across the resistor, OUT less C1
    real charge;
    real across;
    real tau_s;
    real held_a;
    real last_ps;

    initial begin
        r_ohm   = take("lpf_r_ohm", 3e3);
        c1_f    = take("lpf_c1_pf", 30.0) * 1e-12;
        c2_f    = take("lpf_c2_pf", 3.0) * 1e-12;
        step_ps = take("lpf_step_ps", 10.0);
        if (r_ohm <= 0.0 || c1_f <= 0.0 || c2_f <= 0.0 || step_ps <= 0.0)
            $fatal(1, "%m: R %g ohm, C1 %g F, C2 %g F, step %g ps", r_ohm, c1_f, c2_f, step_ps);
        tau_s   = r_ohm * c1_f * c2_f / (c1_f + c2_f);
        charge  = (c1_f + c2_f) * take("lpf_start_v", 0.55);
        across  = 0.0;
        held_a  = 0.0;
        last_ps = 0.0;
        v_out   = charge / (c1_f + c2_f);
    end

    // exact for a current held since the last update
    // The charge grows as the current's integral, and the resistor voltage relaxes with the
    // series time constant of C1 and C2 towards the current times that constant over C2.
    task automatic advance;
        real span_s;
        real settled;
        span_s = ($realtime - last_ps) * 1e-12;
        if (span_s > 0.0) begin
            settled = held_a * tau_s / c2_f;
            charge  = charge + held_a * span_s;
            across  = settled + (across - settled) * $exp(-span_s / tau_s);
            last_ps = $realtime;
        end
        v_out = (charge + c1_f * across) / (c1_f + c2_f);
    endtask

    always @(i_in) begin
        advance();
        held_a = i_in;
    end

    // refresh for the blocks that read v_out between current steps
    always #(step_ps) advance();

endmodule
