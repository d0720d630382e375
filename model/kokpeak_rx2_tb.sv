// ============================================================================
//  kokpeak_rx2_tb.sv    Start and return channels of the receiver model
// ============================================================================
// Plusargs: +stimulus_start=FILE and +stimulus_return=FILE (lines of time in s
// and current in A, times rising), +output=FILE (time, out_start and
// out_return every +every=N steps; N = 0 writes none), +stop=T (s, default
// the later of the two last stimulus times), +threshold_mv=V (depth below
// each output's first value that counts as a return) and +events_start=FILE
// and +events_return=FILE (the time of each such crossing). Each channel
// reads its own parameter file, kokpeak_rx_start.params and
// kokpeak_rx_return.params, from the folder that vvp runs in.
`timescale 1ps/1fs

// ============================================================================
//  Piecewise-linear photocurrent
// ============================================================================
// The photocurrent for each model step is set half a step ahead, so the
// model reads a settled value. Along a flat stretch it is left alone until
// the step after the next point, and after the last point it holds.
module photocurrent_source #(
    parameter string NAME    = "start",
    parameter real   STEP_PS = 20.0
) (
    output var real pd
);

    localparam real DT         = STEP_PS * 1e-12;
    localparam int  MAX_POINTS = 200000;

    real times [0:MAX_POINTS-1];
    real currents [0:MAX_POINTS-1];
    int  points, index;
    real last_time;

    task automatic read_stimulus(input string path);
        int    file, count, line_number;
        string line, extra;
        real   time_s, current;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open the %s stimulus %s", NAME, path);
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

    function automatic real stimulus_at(input real at);
        while (index < points - 1 && times[index + 1] <= at) index++;
        if (index == points - 1 || at <= times[0])
            stimulus_at = currents[index];
        else
            stimulus_at = currents[index] + (currents[index + 1] - currents[index])
                        * (at - times[index]) / (times[index + 1] - times[index]);
    endfunction

    string  path;
    longint step, last;

    initial begin
        if (!$value$plusargs({"stimulus_", NAME, "=%s"}, path))
            $fatal(1, "no +stimulus_%s=FILE", NAME);
        read_stimulus(path);
        last_time = times[points - 1];

        index = 0;
        pd    = currents[0];
        #(STEP_PS / 2.0);
        step = 0;
        while (index < points - 1) begin
            step++;
            pd = stimulus_at(step * DT);
            if (index < points - 1 && currents[index + 1] == currents[index]) begin
                last = longint'($floor(times[index + 1] / DT));
                if (last > step) begin
                    #((last - step + 1) * STEP_PS);
                    step = last;
                end
                else
                    #(STEP_PS);
            end
            else
                #(STEP_PS);
        end
    end

endmodule

// ============================================================================
//  Returns seen at one output
// ============================================================================
// A return is counted on the way down through the threshold, with half the
// depth as hysteresis. The model changes its output only on its step grid,
// so the value before a change held until one step earlier, and each
// crossing is placed on the straight line between the two.
module output_monitor #(
    parameter string NAME    = "start",
    parameter real   STEP_PS = 20.0
) (
    input var real out
);

    real     threshold_mv, opening, lowest, previous;
    realtime changed;
    int      returns, events;
    bit      below;
    string   path;

    initial begin
        if (!$value$plusargs("threshold_mv=%f", threshold_mv))
            threshold_mv = 10.0;
        events = 0;
        if ($value$plusargs({"events_", NAME, "=%s"}, path)) begin
            events = $fopen(path, "w");
            if (events == 0)
                $fatal(1, "cannot write %s", path);
            $fdisplay(events, "crossing_s");
        end
        returns = 0;
        below   = 0;
        #(STEP_PS / 2.0);
        opening = out;
        lowest  = out;
        previous = out;
        changed = $realtime;
    end

    real level, at;

    always @(out) begin
        if ($realtime > STEP_PS) begin
            if (out < lowest) lowest = out;
            level = opening - threshold_mv * 1e-3;
            if (!below && out < level) begin
                below   = 1;
                returns = returns + 1;
                if (events != 0) begin
                    at = ($realtime - STEP_PS > changed) ? $realtime - STEP_PS : changed;
                    at = at + (level - previous) / (out - previous) * ($realtime - at);
                    $fdisplay(events, "%.6e", at * 1e-12);
                end
            end
            if (below && out > opening - 0.5 * threshold_mv * 1e-3)
                below = 0;
            previous = out;
            changed = $realtime;
        end
    end

    task automatic report;
        $display("%s_first_v = %.9e", NAME, opening);
        $display("%s_end_v = %.9e", NAME, out);
        $display("%s_lowest_v = %.9e", NAME, lowest);
        $display("%s_returns = %0d", NAME, returns);
        if (events != 0) $fclose(events);
    endtask

endmodule

// ============================================================================
//  Testbench
// ============================================================================
module kokpeak_rx2_tb #(
    parameter real STEP_PS = 20.0
);

    real pd_start, pd_return, out_start, out_return;

    photocurrent_source #(.NAME("start"), .STEP_PS(STEP_PS)) start_source (.pd(pd_start));
    photocurrent_source #(.NAME("return"), .STEP_PS(STEP_PS)) return_source (.pd(pd_return));

    kokpeak_rx #(.PARAMS("kokpeak_rx_start.params"), .STEP_PS(STEP_PS))
        start_channel (.pd(pd_start), .out(out_start));
    kokpeak_rx #(.PARAMS("kokpeak_rx_return.params"), .STEP_PS(STEP_PS))
        return_channel (.pd(pd_return), .out(out_return));

    output_monitor #(.NAME("start"), .STEP_PS(STEP_PS)) start_monitor (.out(out_start));
    output_monitor #(.NAME("return"), .STEP_PS(STEP_PS)) return_monitor (.out(out_return));

    // ------------------------------------------------------------------------
    //  Run
    // ------------------------------------------------------------------------
    string  output_path;
    int     output_file, every;
    real    stop;
    longint steps;

    initial begin
        if (!$value$plusargs("every=%d", every))
            every = 1;
        output_file = 0;
        if (every > 0) begin
            if (!$value$plusargs("output=%s", output_path))
                $fatal(1, "no +output=FILE for +every=%0d", every);
            output_file = $fopen(output_path, "w");
            if (output_file == 0)
                $fatal(1, "cannot write %s", output_path);
            $fdisplay(output_file, "time out_start out_return");
        end

        // both stimuli are read at time zero
        #(STEP_PS / 4.0);
        if (!$value$plusargs("stop=%f", stop))
            stop = (start_source.last_time > return_source.last_time)
                 ? start_source.last_time : return_source.last_time;
        steps = longint'(stop / (STEP_PS * 1e-12));
        #(steps * STEP_PS + STEP_PS / 4.0);

        if (output_file != 0) $fclose(output_file);
        $display("model_steps = %0d", steps);
        start_monitor.report();
        return_monitor.report();
        $finish;
    end

    // written half a step after each model step, once both outputs have settled
    initial begin
        #(1.5 * STEP_PS);
        if (every > 0)
            forever begin
                $fdisplay(output_file, "%.6e %.9e %.9e", ($realtime - 0.5 * STEP_PS) * 1e-12,
                          out_start, out_return);
                #(every * STEP_PS);
            end
    end

endmodule
