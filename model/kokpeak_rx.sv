// ============================================================================
//  kokpeak_rx.sv    Kokpeak receiver, timed real-number model
// ============================================================================
// Each stage is a transconductance Gm into the inter-stage ladder of Wu et
// al., "CMOS Wideband Amplifiers Using Multiple Inductive-Series Peaking
// Technique", Section II, equation (2): R_f1 and C1 of the driving stage, the
// coil L_T with its series resistance, and R_f2 and C2 of the next stage. Each
// stage also keeps its feedback resistor and capacitance between its input and
// output, and its transconductance answers after a short lag. Without those
// two, the fast corners' response above 4 GHz, where their -3 dB point lies,
// is lost.
//
// The network is updated at a fixed step by its exact discrete form,
// x[n+1] = Phi x[n] + G0 u[n] + G1 u[n+1], with the matrices taken once at
// time zero from the element values.
`timescale 1ps/1fs

// Row of a matrix times the state, written out because Icarus runs loops
// about thirty times slower than straight-line code
`define ROW9(m, r, x, o) (m[r][o]*x[o] + m[r][o+1]*x[o+1] + m[r][o+2]*x[o+2] + m[r][o+3]*x[o+3] \
    + m[r][o+4]*x[o+4] + m[r][o+5]*x[o+5] + m[r][o+6]*x[o+6] + m[r][o+7]*x[o+7] + m[r][o+8]*x[o+8])
`define ROW27(m, r, x) (`ROW9(m, r, x, 0) + `ROW9(m, r, x, 9) + `ROW9(m, r, x, 18))
`define CLIP(v, low, high) (((v) < (low)) ? (low) : ((v) > (high)) ? (high) : (v))

// Entry (i, j) of a product of two 30 by 30 matrices, for the same reason
`define MUL10(a, b, i, j, o) (a[i][o]*b[o][j] + a[i][o+1]*b[o+1][j] + a[i][o+2]*b[o+2][j] \
    + a[i][o+3]*b[o+3][j] + a[i][o+4]*b[o+4][j] + a[i][o+5]*b[o+5][j] + a[i][o+6]*b[o+6][j] \
    + a[i][o+7]*b[o+7][j] + a[i][o+8]*b[o+8][j] + a[i][o+9]*b[o+9][j])
`define MUL30(a, b, i, j) (`MUL10(a, b, i, j, 0) + `MUL10(a, b, i, j, 10) + `MUL10(a, b, i, j, 20))

module kokpeak_rx #(
    parameter string PARAMS  = "kokpeak_rx.params",
    parameter real   STEP_PS = 20.0
) (
    input  var real pd,
    output var real out
);

    // ------------------------------------------------------------------------
    //  Photodiode and load, as in the benches
    // ------------------------------------------------------------------------
    localparam real PI      = 3.141592653589793;
    localparam real C_PD    = 250e-15;
    localparam real R_PD    = 20.0;
    localparam real R_SHUNT = 10e6;
    localparam real C_LOAD  = 250e-15;

    localparam real DT = STEP_PS * 1e-12;

    // ------------------------------------------------------------------------
    //  Parameters from the model bench
    // ------------------------------------------------------------------------
    real input_r, input_c, output_r, output_c;
    real half_in_c, half_out_c;
    real op_out, op_ambient, sink_max;
    real gm [1:5], delay [1:5], rf [1:5], cf [1:5];
    real swing_up [1:5], swing_down [1:5];
    real rf1 [1:4], c1 [1:4], rf2 [1:4], c2 [1:4];
    real loop_sink [1:3], loop_gain [1:3], loop_unity [1:3];
    real lt [1:4], lt_r [1:4];
    real half_in_series_l, half_in_series_r, half_in_shunt_l, half_in_shunt_r;
    real half_out_series_l, half_out_series_r, half_out_shunt_l, half_out_shunt_r;

    localparam int PARAM_COUNT = 80;
    string names [0:PARAM_COUNT-1];
    bit    seen  [0:PARAM_COUNT-1];

    task automatic name_table;
        names[0] = "input_r";    names[1] = "input_c";    names[2] = "output_r";
        names[3] = "output_c";   names[4] = "half_in_c";  names[5] = "half_out_c";
        names[6] = "op_out";     names[7] = "op_ambient"; names[8] = "sink_max";
        for (int k = 1; k <= 5; k++) begin
            names[8 + k]  = $sformatf("stage%0d_gm", k);
            names[13 + k] = $sformatf("stage%0d_delay", k);
            names[18 + k] = $sformatf("stage%0d_rf", k);
            names[23 + k] = $sformatf("stage%0d_cf", k);
            names[28 + k] = $sformatf("stage%0d_swing_up", k);
            names[33 + k] = $sformatf("stage%0d_swing_down", k);
        end
        for (int k = 1; k <= 4; k++) begin
            names[38 + k] = $sformatf("section%0d_rf1", k);
            names[42 + k] = $sformatf("section%0d_c1", k);
            names[46 + k] = $sformatf("section%0d_rf2", k);
            names[50 + k] = $sformatf("section%0d_c2", k);
        end
        for (int k = 1; k <= 3; k++) begin
            names[54 + k] = $sformatf("loop%0d_sink", k);
            names[57 + k] = $sformatf("loop%0d_gain", k);
            names[60 + k] = $sformatf("loop%0d_unity_hz", k);
        end
        for (int k = 1; k <= 4; k++) begin
            names[63 + k] = $sformatf("section%0d_lt", k);
            names[67 + k] = $sformatf("section%0d_lt_r", k);
        end
        names[72] = "half_in_series_l";   names[73] = "half_in_series_r";
        names[74] = "half_in_shunt_l";    names[75] = "half_in_shunt_r";
        names[76] = "half_out_series_l";  names[77] = "half_out_series_r";
        names[78] = "half_out_shunt_l";   names[79] = "half_out_shunt_r";
    endtask

    task automatic store(input string name, input real value);
        int index;
        index = -1;
        for (int k = 0; k < PARAM_COUNT; k++)
            if (names[k] == name) index = k;
        if (index < 0)
            $fatal(1, "%s: unknown parameter %s", PARAMS, name);
        if (seen[index])
            $fatal(1, "%s: parameter %s given twice", PARAMS, name);
        if (value != value || value > 1e30 || value < -1e30)
            $fatal(1, "%s: parameter %s is not a number", PARAMS, name);
        // Every parameter but the output operating point is a positive quantity.
        if (index != 6 && !(value > 0.0))
            $fatal(1, "%s: parameter %s must be positive, not %g", PARAMS, name, value);
        seen[index] = 1'b1;
        case (index)
            0: input_r    = value;
            1: input_c    = value;
            2: output_r   = value;
            3: output_c   = value;
            4: half_in_c  = value;
            5: half_out_c = value;
            6: op_out     = value;
            7: op_ambient = value;
            8: sink_max   = value;
            72: half_in_series_l  = value;
            73: half_in_series_r  = value;
            74: half_in_shunt_l   = value;
            75: half_in_shunt_r   = value;
            76: half_out_series_l = value;
            77: half_out_series_r = value;
            78: half_out_shunt_l  = value;
            79: half_out_shunt_r  = value;
            default:
                if      (index <= 13) gm[index - 8]          = value;
                else if (index <= 18) delay[index - 13]      = value;
                else if (index <= 23) rf[index - 18]         = value;
                else if (index <= 28) cf[index - 23]         = value;
                else if (index <= 33) swing_up[index - 28]   = value;
                else if (index <= 38) swing_down[index - 33] = value;
                else if (index <= 42) rf1[index - 38]        = value;
                else if (index <= 46) c1[index - 42]         = value;
                else if (index <= 50) rf2[index - 46]        = value;
                else if (index <= 54) c2[index - 50]         = value;
                else if (index <= 57) loop_sink[index - 54]  = value;
                else if (index <= 60) loop_gain[index - 57]  = value;
                else if (index <= 63) loop_unity[index - 60] = value;
                else if (index <= 67) lt[index - 63]         = value;
                else                  lt_r[index - 67]       = value;
        endcase
    endtask

    task automatic read_params;
        int    file;
        int    count;
        int    line_number;
        string line;
        string name;
        string extra;
        real   value;
        name_table();
        file = $fopen(PARAMS, "r");
        if (file == 0)
            $fatal(1, "cannot open the parameter file %s", PARAMS);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count != 2)
                $fatal(1, "%s line %0d: expected a name and a number: %s", PARAMS, line_number, line);
            store(name, value);
        end
        $fclose(file);
        for (int k = 0; k < PARAM_COUNT; k++)
            if (!seen[k])
                $fatal(1, "%s: parameter %s is missing", PARAMS, names[k]);
    endtask

    // ------------------------------------------------------------------------
    //  Matrix exponential and linear solves, used at time zero
    // ------------------------------------------------------------------------
    localparam int N_MAX    = 30;
    localparam int NODE_MAX = 16;
    localparam int GROUND   = -1;

    real work [0:N_MAX-1][0:N_MAX-1];
    real power_term [0:N_MAX-1][0:N_MAX-1];
    real product [0:N_MAX-1][0:N_MAX-1];
    real total [0:N_MAX-1][0:N_MAX-1];
    real matrix [0:N_MAX-1][0:N_MAX-1];
    real equations [0:N_MAX-1][0:2*N_MAX];

    // work := exp(work), by scaling, a Taylor series and squaring
    task automatic expm(input int n);
        int  squarings;
        real norm, row, scale;
        norm = 0.0;
        for (int i = 0; i < n; i++) begin
            row = 0.0;
            for (int j = 0; j < n; j++) row += (work[i][j] < 0.0) ? -work[i][j] : work[i][j];
            if (row > norm) norm = row;
        end
        squarings = 0;
        scale     = 1.0;
        while (norm * scale > 0.25) begin
            scale     = scale / 2.0;
            squarings = squarings + 1;
        end
        // entries beyond n stay zero, so the products may run over all N_MAX
        for (int i = 0; i < N_MAX; i++)
            for (int j = 0; j < N_MAX; j++) begin
                work[i][j]       = (i < n && j < n) ? work[i][j] * scale : 0.0;
                power_term[i][j] = (i == j && i < n) ? 1.0 : 0.0;
                total[i][j]      = power_term[i][j];
            end
        for (int term = 1; term <= 9; term++) begin
            for (int i = 0; i < n; i++)
                for (int j = 0; j < n; j++) product[i][j] = `MUL30(power_term, work, i, j);
            for (int i = 0; i < n; i++)
                for (int j = 0; j < n; j++) begin
                    power_term[i][j] = product[i][j] / term;
                    total[i][j]     += power_term[i][j];
                end
        end
        repeat (squarings) begin
            for (int i = 0; i < n; i++)
                for (int j = 0; j < n; j++) product[i][j] = `MUL30(total, total, i, j);
            for (int i = 0; i < n; i++)
                for (int j = 0; j < n; j++) total[i][j] = product[i][j];
        end
        for (int i = 0; i < n; i++)
            for (int j = 0; j < n; j++) work[i][j] = total[i][j];
    endtask

    // matrix[0:n-1][0:n-1] X = equations[0:n-1][0:columns-1], X left in equations
    task automatic solve_many(input int n, input int columns);
        int  pivot;
        real factor, swap, size, best;
        for (int k = 0; k < n; k++) begin
            pivot = k;
            best  = 0.0;
            for (int i = k; i < n; i++) begin
                size = (matrix[i][k] < 0.0) ? -matrix[i][k] : matrix[i][k];
                if (size > best) begin best = size; pivot = i; end
            end
            if (best == 0.0)
                $fatal(1, "%s: the network's matrix is singular", PARAMS);
            for (int j = 0; j < n; j++) begin
                swap = matrix[k][j]; matrix[k][j] = matrix[pivot][j]; matrix[pivot][j] = swap;
            end
            for (int j = 0; j < columns; j++) begin
                swap = equations[k][j]; equations[k][j] = equations[pivot][j]; equations[pivot][j] = swap;
            end
            for (int i = 0; i < n; i++)
                if (i != k) begin
                    factor = matrix[i][k] / matrix[k][k];
                    for (int j = k; j < n; j++) matrix[i][j] -= factor * matrix[k][j];
                    for (int j = 0; j < columns; j++) equations[i][j] -= factor * equations[k][j];
                end
        end
        for (int i = 0; i < n; i++)
            for (int j = 0; j < columns; j++) equations[i][j] = equations[i][j] / matrix[i][i];
    endtask

    // ------------------------------------------------------------------------
    //  Network builder
    // ------------------------------------------------------------------------
    // The state holds the node voltages, then the coil currents, then the
    // stage currents. Node capacitances, conductances and coils are entered
    // one element at a time, and assemble() writes dx/dt = A x + B u.
    real cap [0:NODE_MAX-1][0:NODE_MAX-1];
    real cond [0:NODE_MAX-1][0:NODE_MAX-1];
    int  coil_from [0:N_MAX-1], coil_to [0:N_MAX-1];
    real coil_l [0:N_MAX-1], coil_res [0:N_MAX-1];
    int  stage_in [0:N_MAX-1], stage_out [0:N_MAX-1];
    real stage_gm [0:N_MAX-1], stage_lag [0:N_MAX-1];
    real drive [0:NODE_MAX-1][0:2];
    int  nodes, coils, stages, states, inputs;

    real a [0:N_MAX-1][0:N_MAX-1];
    real b [0:N_MAX-1][0:2];

    task automatic new_network(input int node_count, input int input_count);
        nodes  = node_count;
        inputs = input_count;
        coils  = 0;
        stages = 0;
        for (int i = 0; i < NODE_MAX; i++) begin
            for (int j = 0; j < NODE_MAX; j++) begin
                cap[i][j]  = 0.0;
                cond[i][j] = 0.0;
            end
            for (int j = 0; j < 3; j++) drive[i][j] = 0.0;
        end
    endtask

    task automatic add_capacitor(input int from, input int to, input real value);
        cap[from][from] += value;
        if (to != GROUND) begin
            cap[to][to]     += value;
            cap[from][to]   -= value;
            cap[to][from]   -= value;
        end
    endtask

    task automatic add_conductance(input int from, input int to, input real value);
        cond[from][from] += value;
        if (to != GROUND) begin
            cond[to][to]     += value;
            cond[from][to]   -= value;
            cond[to][from]   -= value;
        end
    endtask

    // current flows from 'from' to 'to' through L and R in series
    task automatic add_coil(input int from, input int to, input real l, input real r);
        coil_from[coils] = from;
        coil_to[coils]   = to;
        coil_l[coils]    = l;
        coil_res[coils]  = r;
        coils++;
    endtask

    // draws gm v(in) from node 'out', after a first-order lag
    task automatic add_stage(input int in, input int out, input real value, input real lag);
        stage_in[stages]  = in;
        stage_out[stages] = out;
        stage_gm[stages]  = value;
        stage_lag[stages] = lag;
        stages++;
    endtask

    // input column 'column' drives 'weight' times its current into node
    task automatic add_input(input int node, input int column, input real weight);
        drive[node][column] += weight;
    endtask

    task automatic assemble;
        int s;
        states = nodes + coils + stages;
        if (states + inputs + 1 > N_MAX)
            $fatal(1, "network of %0d states is too large", states);

        // node rows: cap dv/dt = -cond v - coil currents out - stage currents + inputs
        for (int i = 0; i < nodes; i++) begin
            for (int j = 0; j <= states + inputs; j++) equations[i][j] = 0.0;
            for (int j = 0; j < nodes; j++) equations[i][j] = -cond[i][j];
            for (int j = 0; j < inputs; j++) equations[i][states + j] = drive[i][j];
        end
        for (int c = 0; c < coils; c++) begin
            s = nodes + c;
            equations[coil_from[c]][s] -= 1.0;
            if (coil_to[c] != GROUND) equations[coil_to[c]][s] += 1.0;
        end
        for (int g = 0; g < stages; g++)
            equations[stage_out[g]][nodes + coils + g] -= 1.0;
        for (int i = 0; i < nodes; i++)
            for (int j = 0; j < nodes; j++) matrix[i][j] = cap[i][j];
        solve_many(nodes, states + inputs);
        for (int i = 0; i < nodes; i++) begin
            for (int j = 0; j < states; j++) a[i][j] = equations[i][j];
            for (int j = 0; j < inputs; j++) b[i][j] = equations[i][states + j];
        end

        // coil rows: L di/dt = v(from) - v(to) - R i
        for (int c = 0; c < coils; c++) begin
            s = nodes + c;
            for (int j = 0; j < states; j++) a[s][j] = 0.0;
            for (int j = 0; j < inputs; j++) b[s][j] = 0.0;
            a[s][coil_from[c]] = 1.0 / coil_l[c];
            if (coil_to[c] != GROUND) a[s][coil_to[c]] = -1.0 / coil_l[c];
            a[s][s] = -coil_res[c] / coil_l[c];
        end

        // stage rows: lag di/dt = gm v(in) - i
        for (int g = 0; g < stages; g++) begin
            s = nodes + coils + g;
            for (int j = 0; j < states; j++) a[s][j] = 0.0;
            for (int j = 0; j < inputs; j++) b[s][j] = 0.0;
            a[s][stage_in[g]] = stage_gm[g] / stage_lag[g];
            a[s][s] = -1.0 / stage_lag[g];
        end
    endtask

    // ------------------------------------------------------------------------
    //  Exact discrete form
    // ------------------------------------------------------------------------
    // Input 0 is taken as a straight line across the step and the others as
    // held. The augmented matrix [[A dt, B dt, 0], [0, 0, I], [0, 0, 0]] has
    // the exponential [[Phi, G1, G2], [0, I, I], [0, 0, I]], so G1 - G2 acts on
    // u[n] and G2 on u[n+1] for the straight-line input. steady holds the DC
    // state for a unit value of each input.
    real phi [0:N_MAX-1][0:N_MAX-1];
    real ramp_now [0:N_MAX-1], ramp_next [0:N_MAX-1];
    real held [0:N_MAX-1][1:2];
    real steady [0:N_MAX-1][0:2];

    task automatic discretise;
        int n;
        n = states;
        for (int i = 0; i < N_MAX; i++)
            for (int j = 0; j < N_MAX; j++) work[i][j] = 0.0;
        for (int i = 0; i < n; i++) begin
            for (int j = 0; j < n; j++) work[i][j] = a[i][j] * DT;
            for (int j = 0; j < inputs; j++) work[i][n + j] = b[i][j] * DT;
        end
        work[n][n + inputs] = 1.0;
        expm(n + inputs + 1);
        for (int i = 0; i < n; i++) begin
            for (int j = 0; j < n; j++) phi[i][j] = work[i][j];
            ramp_next[i] = work[i][n + inputs];
            ramp_now[i]  = work[i][n] - ramp_next[i];
            for (int j = 1; j < inputs; j++) held[i][j] = work[i][n + j];
        end

        for (int i = 0; i < n; i++) begin
            for (int j = 0; j < n; j++) matrix[i][j] = a[i][j];
            for (int j = 0; j < inputs; j++) equations[i][j] = -b[i][j];
        end
        solve_many(n, inputs);
        for (int i = 0; i < n; i++)
            for (int j = 0; j < inputs; j++) steady[i][j] = equations[i][j];
    endtask

    // ------------------------------------------------------------------------
    //  Receiver network
    // ------------------------------------------------------------------------
    // Nodes: junction 0, i_k 2k-1, o_k 2k, the input and output shunt
    // capacitors 11 and 12, out 13. Inputs: 0 photocurrent into the junction,
    // 1 sink current out of i1.
    localparam int JUNCTION = 0;
    localparam int SHUNT_IN = 11;
    localparam int SHUNT_OUT = 12;
    localparam int OUT      = 13;
    localparam int I1       = 1;
    localparam int O1       = 2;

    task automatic receiver_network;
        new_network(14, 2);

        // photodiode and input half-section
        add_capacitor(JUNCTION, GROUND, C_PD);
        add_conductance(JUNCTION, GROUND, 1.0 / R_SHUNT);
        add_coil(JUNCTION, I1, half_in_series_l, R_PD + half_in_series_r);
        add_coil(I1, SHUNT_IN, half_in_shunt_l, half_in_shunt_r);
        add_capacitor(SHUNT_IN, GROUND, half_in_c);
        add_input(JUNCTION, 0, 1.0);
        add_input(I1, 1, -1.0);

        // stages with their feedback, and the ladder sections between them
        add_capacitor(I1, GROUND, input_c);
        add_conductance(I1, GROUND, 1.0 / input_r);
        for (int k = 1; k <= 5; k++) begin
            add_capacitor(2 * k - 1, 2 * k, cf[k]);
            add_conductance(2 * k - 1, 2 * k, 1.0 / rf[k]);
            add_stage(2 * k - 1, 2 * k, gm[k], delay[k]);
        end
        for (int k = 1; k <= 4; k++) begin
            add_capacitor(2 * k, GROUND, c1[k]);
            add_conductance(2 * k, GROUND, 1.0 / rf1[k]);
            add_coil(2 * k, 2 * k + 1, lt[k], lt_r[k]);
            add_capacitor(2 * k + 1, GROUND, c2[k]);
            add_conductance(2 * k + 1, GROUND, 1.0 / rf2[k]);
        end
        add_capacitor(10, GROUND, output_c);
        add_conductance(10, GROUND, 1.0 / output_r);

        // output half-section and load
        add_coil(10, SHUNT_OUT, half_out_shunt_l, half_out_shunt_r);
        add_capacitor(SHUNT_OUT, GROUND, half_out_c);
        add_coil(10, OUT, half_out_series_l, half_out_series_r);
        add_capacitor(OUT, GROUND, C_LOAD);
        assemble();
    endtask

    // ------------------------------------------------------------------------
    //  DC-restore loop
    // ------------------------------------------------------------------------
    // The sink integrates the change of current in Rf1 at the unity-gain
    // frequency. Its static error follows the loop gain T measured at three
    // ambients, d(error)/d(sink) = 1/T, with 1/T straight between them.
    function automatic real interpolate(input real sink, input real y1, input real y2, input real y3);
        if (sink <= loop_sink[2])
            interpolate = y1 + (y2 - y1) * (sink - loop_sink[1]) / (loop_sink[2] - loop_sink[1]);
        else
            interpolate = y2 + (y3 - y2) * (sink - loop_sink[2]) / (loop_sink[3] - loop_sink[2]);
    endfunction

    // integral of 1/T from the operating point's sink current to sink
    function automatic real static_error(input real sink);
        real low, high, g_low, g_high;
        low    = (sink < loop_sink[1]) ? sink : loop_sink[1];
        high   = (sink < loop_sink[1]) ? loop_sink[1] : sink;
        g_low  = interpolate(low,  1.0 / loop_gain[1], 1.0 / loop_gain[2], 1.0 / loop_gain[3]);
        g_high = interpolate(high, 1.0 / loop_gain[1], 1.0 / loop_gain[2], 1.0 / loop_gain[3]);
        if (low < loop_sink[2] && high > loop_sink[2])
            static_error = 0.5 * (g_low + 1.0 / loop_gain[2]) * (loop_sink[2] - low)
                         + 0.5 * (1.0 / loop_gain[2] + g_high) * (high - loop_sink[2]);
        else
            static_error = 0.5 * (g_low + g_high) * (high - low);
        if (sink < loop_sink[1])
            static_error = -static_error;
    endfunction

    // Sink current that holds the loop at rest at a steady photocurrent, from
    // the network's DC response of the current in Rf1 to each input
    real sense_per_pd, sense_per_sink;

    function automatic real settled_sink(input real ambient);
        real low, high, middle;
        low  = 0.0;
        high = sink_max;
        for (int i = 0; i < 80; i++) begin
            middle = 0.5 * (low + high);
            if (sense_per_pd * (ambient - op_ambient) + sense_per_sink * (middle - loop_sink[1])
                + static_error(middle) > 0.0) high = middle;
            else low = middle;
        end
        settled_sink = 0.5 * (low + high);
    endfunction

    // ------------------------------------------------------------------------
    //  State, time zero and the fixed step
    // ------------------------------------------------------------------------
    // A chain whose photocurrent has not moved for QUIET_STEPS steps and whose
    // state lies within REST_V (nodes) and REST_A (coils, stages) of its DC
    // state is no longer stepped. It is set to its DC state at each update of
    // the slow sink current, until the photocurrent moves again, and sleeps
    // between those updates. Long pulse trains spend most of their time there,
    // at a small part of a step's cost.
    localparam int  STATES      = 27;
    localparam int  LOOP_STEPS  = 64;
    localparam int  QUIET_STEPS = 50;
    localparam real REST_V      = 1e-6;
    localparam real REST_A      = 1e-9;

    real phi_rx [0:STATES-1][0:STATES-1];
    real rx_now [0:STATES-1], rx_next [0:STATES-1], rx_sink [0:STATES-1];
    real rest_pd [0:STATES-1], rest_sink [0:STATES-1];
    real x [0:STATES-1], next [0:STATES-1];
    real pd_now, pd_next, sink, sense, unity, sense_sum, distance, bound;
    int  loop_count, quiet, skipped;
    bit  resting;
    realtime asleep;

    // Waits at most 'limit' steps, or until the photocurrent moves, and ends
    // on the step grid; 'steps' is the number of steps waited.
    task automatic rest_until(input int limit, output int steps);
        asleep = $realtime;
        fork : nap
            #(limit * STEP_PS);
            @(pd);
        join_any
        disable nap;
        steps = int'($ceil(($realtime - asleep) / STEP_PS - 1e-6));
        if (steps < 1) steps = 1;
        #(asleep + steps * STEP_PS - $realtime);
    endtask

    `define STEP(r) next[r] = `ROW27(phi_rx, r, x) + rx_now[r] * (pd_now - op_ambient) \
        + rx_next[r] * (pd_next - op_ambient) + rx_sink[r] * (sink - loop_sink[1]);
    `define KEEP(r) x[r] = next[r];
    `define REST(r) x[r] = rest_pd[r] * (pd_now - op_ambient) + rest_sink[r] * (sink - loop_sink[1]);

    initial begin
        read_params();
        receiver_network();
        if (states != STATES)
            $fatal(1, "receiver network has %0d states, expected %0d", states, STATES);
        discretise();
        for (int i = 0; i < STATES; i++) begin
            for (int j = 0; j < STATES; j++) phi_rx[i][j] = phi[i][j];
            rx_now[i]  = ramp_now[i];
            rx_next[i] = ramp_next[i];
            rx_sink[i] = held[i][1];
            rest_pd[i]   = steady[i][0];
            rest_sink[i] = steady[i][1];
        end
        sense_per_pd   = (steady[O1][0] - steady[I1][0]) / rf[1];
        sense_per_sink = (steady[O1][1] - steady[I1][1]) / rf[1];

        // start at rest at the photocurrent present at time zero
        #0;
        pd_now = pd;
        sink   = settled_sink(pd_now);
        for (int i = 0; i < STATES; i++)
            x[i] = rest_pd[i] * (pd_now - op_ambient) + rest_sink[i] * (sink - loop_sink[1]);
        out        = op_out + x[OUT];
        sense_sum  = 0.0;
        loop_count = 0;
        quiet      = 0;
        resting    = 1'b1;

        forever begin
            // The rested state holds between loop updates, so each step slept
            // through only adds its term to the sensed current.
            if (resting) begin
                rest_until(LOOP_STEPS - loop_count, skipped);
                skipped    = skipped - 1;
                sense_sum  = sense_sum + skipped * (x[O1] - x[I1]);
                loop_count = loop_count + skipped;
            end
            else
                #(STEP_PS);
            pd_next = pd;

            if (pd_next != pd_now) begin
                resting = 1'b0;
                quiet   = 0;
            end

            if (!resting) begin
                `STEP(0)  `STEP(1)  `STEP(2)  `STEP(3)  `STEP(4)  `STEP(5)  `STEP(6)
                `STEP(7)  `STEP(8)  `STEP(9)  `STEP(10) `STEP(11) `STEP(12) `STEP(13)
                `STEP(14) `STEP(15) `STEP(16) `STEP(17) `STEP(18) `STEP(19) `STEP(20)
                `STEP(21) `STEP(22) `STEP(23) `STEP(24) `STEP(25) `STEP(26)
                `KEEP(0)  `KEEP(1)  `KEEP(2)  `KEEP(3)  `KEEP(4)  `KEEP(5)  `KEEP(6)
                `KEEP(7)  `KEEP(8)  `KEEP(9)  `KEEP(10) `KEEP(11) `KEEP(12) `KEEP(13)
                `KEEP(14) `KEEP(15) `KEEP(16) `KEEP(17) `KEEP(18) `KEEP(19) `KEEP(20)
                `KEEP(21) `KEEP(22) `KEEP(23) `KEEP(24) `KEEP(25) `KEEP(26)

                // stage output range
                x[2]  = `CLIP(x[2],  -swing_down[1], swing_up[1]);
                x[4]  = `CLIP(x[4],  -swing_down[2], swing_up[2]);
                x[6]  = `CLIP(x[6],  -swing_down[3], swing_up[3]);
                x[8]  = `CLIP(x[8],  -swing_down[4], swing_up[4]);
                x[10] = `CLIP(x[10], -swing_down[5], swing_up[5]);
                out = op_out + x[OUT];

                // settled: hold the DC state from here on
                quiet = quiet + 1;
                if (quiet == QUIET_STEPS) begin
                    quiet    = 0;
                    distance = 0.0;
                    for (int i = 0; i < STATES; i++) begin
                        bound = (i < nodes) ? REST_V : REST_A;
                        next[i] = rest_pd[i] * (pd_now - op_ambient) + rest_sink[i] * (sink - loop_sink[1]);
                        if ((x[i] - next[i]) / bound > distance) distance = (x[i] - next[i]) / bound;
                        if ((next[i] - x[i]) / bound > distance) distance = (next[i] - x[i]) / bound;
                    end
                    resting = (distance < 1.0);
                end
            end

            // DC-restore loop, updated every LOOP_STEPS steps from the mean
            // change of current in Rf1 towards i1 over those steps
            sense_sum  = sense_sum + x[O1] - x[I1];
            loop_count = loop_count + 1;
            if (loop_count == LOOP_STEPS) begin
                sense = sense_sum / (LOOP_STEPS * rf[1]);
                unity = interpolate(sink, loop_unity[1], loop_unity[2], loop_unity[3]);
                sink  = `CLIP(sink - 2.0 * PI * unity * LOOP_STEPS * DT * (sense + static_error(sink)),
                              0.0, sink_max);
                sense_sum  = 0.0;
                loop_count = 0;
                if (resting) begin
                    `REST(0)  `REST(1)  `REST(2)  `REST(3)  `REST(4)  `REST(5)  `REST(6)
                    `REST(7)  `REST(8)  `REST(9)  `REST(10) `REST(11) `REST(12) `REST(13)
                    `REST(14) `REST(15) `REST(16) `REST(17) `REST(18) `REST(19) `REST(20)
                    `REST(21) `REST(22) `REST(23) `REST(24) `REST(25) `REST(26)
                    out = op_out + x[OUT];
                end
            end

            pd_now = pd_next;
        end
    end

endmodule
