// ============================================================================
//  section_tb.sv    Known-answer runs of the model's discrete networks
// ============================================================================
// Builds small networks with the model's own builder and exact discrete form
// and prints their sampled responses for test_model.py.
`timescale 1ps/1fs

module section_tb;

    real pd, out;
    kokpeak_rx #(.STEP_PS(2.0)) receiver (.pd(pd), .out(out));

    // RC values and the ladder of one section
    localparam real R       = 1000.0;
    localparam real C       = 100e-15;
    localparam real CURRENT = 1e-3;
    localparam real SLOPE   = 1e6;        // A/s for the ramp
    localparam real RF1     = 500.0;
    localparam real C1      = 80e-15;
    localparam real LT      = 3e-9;
    localparam real RF2     = 400.0;
    localparam real C2      = 120e-15;
    localparam real R_COIL  = 2.0 * 3.141592653589793 * 2e9 * LT / 8.0;   // Q of 8 at 2 GHz
    localparam int  GROUND  = -1;

    real x [0:2], next [0:2];
    real u_now, u_next;
    int  n;

    initial begin
        pd = 1e-6;
        #1;

        // one RC section, a current step and a ramp from zero
        receiver.new_network(1, 1);
        receiver.add_capacitor(0, GROUND, C);
        receiver.add_conductance(0, GROUND, 1.0 / R);
        receiver.add_input(0, 0, 1.0);
        receiver.assemble();
        receiver.discretise();
        x[0] = 0.0;
        for (n = 1; n <= 100; n++) begin
            x[0] = receiver.phi[0][0] * x[0] + (receiver.ramp_now[0] + receiver.ramp_next[0]) * CURRENT;
            $display("rc_step %0d %.12e", n, x[0]);
        end
        x[0] = 0.0;
        for (n = 1; n <= 100; n++) begin
            u_now  = SLOPE * (n - 1) * receiver.DT;
            u_next = SLOPE * n * receiver.DT;
            x[0] = receiver.phi[0][0] * x[0] + receiver.ramp_now[0] * u_now + receiver.ramp_next[0] * u_next;
            $display("rc_ramp %0d %.12e", n, x[0]);
        end
        $display("rc_dc %.12e", receiver.steady[0][0]);

        // one section of equation (2), the stage current drawn from C1 stepped
        // to 1 mA within one step; the C2 node answers
        receiver.new_network(2, 1);
        receiver.add_capacitor(0, GROUND, C1);
        receiver.add_conductance(0, GROUND, 1.0 / RF1);
        receiver.add_coil(0, 1, LT, R_COIL);
        receiver.add_capacitor(1, GROUND, C2);
        receiver.add_conductance(1, GROUND, 1.0 / RF2);
        receiver.add_input(0, 0, -1.0);
        receiver.assemble();
        receiver.discretise();
        x[0] = 0.0; x[1] = 0.0; x[2] = 0.0;
        for (n = 1; n <= 10000; n++) begin
            u_now  = (n == 1) ? 0.0 : CURRENT;
            u_next = CURRENT;
            for (int r = 0; r < 3; r++)
                next[r] = receiver.phi[r][0] * x[0] + receiver.phi[r][1] * x[1] + receiver.phi[r][2] * x[2]
                        + receiver.ramp_now[r] * u_now + receiver.ramp_next[r] * u_next;
            x[0] = next[0]; x[1] = next[1]; x[2] = next[2];
            $display("ladder %0d %.12e", n, x[1]);
        end
        $display("step_ps %.6f", receiver.STEP_PS);
        $finish;
    end

endmodule
