// ============================================================================
//  kokpeak_rx_tb.sv    Piecewise-linear photocurrent into the receiver model
// ============================================================================
// Plusargs: +stimulus=FILE (lines of time in s and current in A, times rising),
// +output=FILE (time and out, every +every=N steps; N = 0 writes none),
// +stop=T (s, default the last stimulus time) and +threshold_mv=V, the depth
// below the starting output that counts as a return pulse. The model reads
// kokpeak_rx.params from the folder that vvp runs in.
`timescale 1ps/1fs

module kokpeak_rx_tb #(
    parameter real STEP_PS = 20.0
);

    real pd, out;

    kokpeak_rx #(.STEP_PS(STEP_PS)) receiver (.pd(pd), .out(out));

    // ------------------------------------------------------------------------
    //  Stimulus
    // ------------------------------------------------------------------------
    localparam int MAX_POINTS = 200000;
    real times [0:MAX_POINTS-1];
    real currents [0:MAX_POINTS-1];
    int  points;

    task automatic read_stimulus(input string path);
        int    file, count, line_number;
        string line, extra;
        real   time_s, current;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open the stimulus %s", path);
        points      = 0;
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            count = $sscanf(line, "%f %f %s", time_s, current, extra);
            if (count != 2)
                $fatal(1, "%s line %0d: expected a time and a current: %s", path, line_number, line);
            if (points > 0 && time_s <= times[points - 1])
                $fatal(1, "%s line %0d: times must rise", path, line_number);
            if (points == MAX_POINTS)
                $fatal(1, "%s: more than %0d points", path, MAX_POINTS);
            times[points]    = time_s;
            currents[points] = current;
            points++;
        end
        $fclose(file);
        if (points == 0)
            $fatal(1, "%s holds no points", path);
    endtask

    // ------------------------------------------------------------------------
    //  Run
    // ------------------------------------------------------------------------
    // The photocurrent for each model step is set half a step ahead, so the
    // model reads a settled value. Along a flat stretch of the stimulus it is
    // left alone until the step after the next point.
    string stimulus_path, output_path;
    int    output_file, every, index, pulses;
    longint step_count, steps;
    real   stop, step_time, threshold_mv, start_out, lowest;
    bit    below;

    function automatic real stimulus_at(input real at);
        while (index < points - 1 && times[index + 1] <= at) index++;
        if (index == points - 1 || at <= times[0])
            stimulus_at = currents[index];
        else
            stimulus_at = currents[index] + (currents[index + 1] - currents[index])
                        * (at - times[index]) / (times[index + 1] - times[index]);
    endfunction

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path))
            $fatal(1, "no +stimulus=FILE");
        read_stimulus(stimulus_path);
        if (!$value$plusargs("stop=%f", stop))
            stop = times[points - 1];
        if (!$value$plusargs("every=%d", every))
            every = 1;
        if (!$value$plusargs("threshold_mv=%f", threshold_mv))
            threshold_mv = 10.0;
        output_file = 0;
        if (every > 0) begin
            if (!$value$plusargs("output=%s", output_path))
                $fatal(1, "no +output=FILE for +every=%0d", every);
            output_file = $fopen(output_path, "w");
            if (output_file == 0)
                $fatal(1, "cannot write %s", output_path);
        end
        steps = longint'(stop / (STEP_PS * 1e-12));

        index = 0;
        pd    = currents[0];
        #(STEP_PS / 2.0);
        start_out  = out;
        lowest     = out;
        step_count = 0;
        while (step_count < steps) begin
            step_count++;
            step_time = step_count * STEP_PS * 1e-12;
            pd = stimulus_at(step_time);
            if (index < points - 1 && currents[index + 1] == currents[index]) begin
                // flat until times[index + 1]: wait for the step just past it
                steps_flat(step_count, longint'($floor(times[index + 1] / (STEP_PS * 1e-12))));
            end
            else
                #(STEP_PS);
        end
        if (output_file != 0) $fclose(output_file);
        $display("model_steps = %0d", steps);
        $display("model_start_v = %.9e", start_out);
        $display("model_end_v = %.9e", out);
        $display("model_lowest_v = %.9e", lowest);
        $display("model_pulses = %0d", pulses);
        $finish;
    end

    // Wait out a flat stretch up to step 'last', never past the end of the run
    task automatic steps_flat(inout longint count, input longint last);
        if (last > steps) last = steps;
        if (last > count) begin
            #((last - count + 1) * STEP_PS);
            count = last;
        end
        else
            #(STEP_PS);
    endtask

    // ------------------------------------------------------------------------
    //  Output and returns
    // ------------------------------------------------------------------------
    // Returns are counted on the way down, with half the depth as hysteresis.
    initial begin
        pulses = 0;
        below  = 0;
    end

    always @(out) begin
        if ($realtime > STEP_PS) begin
            if (out < lowest) lowest = out;
            if (!below && out < start_out - threshold_mv * 1e-3) begin
                below  = 1;
                pulses = pulses + 1;
            end
            if (below && out > start_out - 0.5 * threshold_mv * 1e-3)
                below = 0;
        end
    end

    // written half a step after each model step, once out has settled
    initial begin
        #(1.5 * STEP_PS);
        if (every > 0)
            forever begin
                $fdisplay(output_file, "%.6e %.9e", ($realtime - 0.5 * STEP_PS) * 1e-12, out);
                #(every * STEP_PS);
            end
    end

endmodule
