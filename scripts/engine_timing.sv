// Clock-edge timing of the SAR engine around a behavioural comparator, for scripts/datasheet.py
`timescale 1ns / 1ps

module engine_timing #(
    parameter int PERIOD_NS = 1000,
    parameter int SPACING = 25
);

    localparam int CODE = 685;
    localparam int TRIM = 19;
    localparam int CONVERSIONS = 3;

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, ready = 1'b0, comp = 1'b0;
    logic [9:0] data, dac;
    logic [4:0] trim, trim_p, trim_n;
    logic done, cal_done, cal_fail, smp, smp_top, cmp;

    sar_engine engine (.*);

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // comparator: ring reset after each rising edge, decision at mid-cycle
    always @(posedge clk) #(PERIOD_NS / 50.0) ready = 1'b0;
    always @(negedge clk) if (cmp) begin
        comp  = cal_done ? (int'(dac) <= CODE) : (int'(trim_p) <= TRIM);
        ready = 1'b1;
    end

    int   edges = 0;
    int   release_edge = -1;
    int   cal_edge = -1;
    int   compare_edge = -1;
    int   errors = 0;
    int   start_edges[$];
    int   done_edges[$];
    int   done_high = 0;
    int   decisions = 0;
    logic done_before = 1'b0;
    real  start_time = 0.0;
    real  sample_delay = -1.0;

    // inputs as the engine takes them at the edge, outputs just after it
    always @(posedge clk) begin
        edges++;
        if (start) begin
            start_edges.push_back(edges);
            start_time = $realtime;
        end
        decisions += int'(cmp && cal_done);
        #1;
        if (cal_done && cal_edge < 0) begin
            cal_edge = edges;
            if (int'(trim) != TRIM) begin
                $display("error: calibration ended on trim %0d, expected %0d", trim, TRIM);
                errors++;
            end
        end
        if (cmp && cal_done && compare_edge < 0) compare_edge = edges;
        if (done && !done_before) begin
            done_edges.push_back(edges);
            if (int'(data) != CODE) begin
                $display("error: data %0d at done, expected %0d", data, CODE);
                errors++;
            end
        end
        done_high += int'(done);
        done_before = done;
    end

    always @(negedge smp_top) if (start_edges.size() == 1 && sample_delay < 0)
        sample_delay = ($realtime - start_time) / PERIOD_NS;

    initial begin
        // release rst_n between two rising edges
        #(1.2 * PERIOD_NS) rst_n = 1'b1;
        release_edge = edges;
        wait (cal_edge > 0);

        // one-cycle start pulses, SPACING cycles apart
        repeat (CONVERSIONS) begin
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            repeat (SPACING - 2) @(negedge clk);
        end
        repeat (SPACING) @(posedge clk);
        #1;

        if (start_edges.size() != CONVERSIONS || done_edges.size() != CONVERSIONS) begin
            $display("error: %0d start edges and %0d done pulses for %0d conversions",
                     start_edges.size(), done_edges.size(), CONVERSIONS);
            errors++;
        end else begin
            $display("cal_cycles = %0d", cal_edge - release_edge);
            $display("sample_cycles = %0d", compare_edge - start_edges[0]);
            $display("sample_instant_cycles = %.2f", sample_delay);
            $display("decision_cycles = %0d", decisions / CONVERSIONS);
            $display("done_cycles = %0d", done_edges[0] - start_edges[0]);
            $display("done_width_cycles = %0d", done_high / CONVERSIONS);
            $display("done_spacing_cycles = %0d", done_edges[1] - done_edges[0]);
        end
        $display("timing_errors = %0d", errors);
        $finish;
    end

endmodule
