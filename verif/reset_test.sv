`timescale 1ns/1ps

// Reset test of the SAR engine in Icarus, where every register starts unknown
module reset_test;

    localparam real PERIOD = 1000.0;
    localparam int  RESET_EDGES = 3;
    localparam int  SAMPLED_EDGES = 30;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       ready;
    logic       comp;
    logic [9:0] data;
    logic       done;
    logic       cal_done;
    logic       cal_fail;
    logic [4:0] trim;
    logic       smp;
    logic       smp_top;
    logic [9:0] dac;
    logic [4:0] trim_p;
    logic [4:0] trim_n;
    logic       cmp;

    sar_engine dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Comparator
    // ready stays unknown until start_gen first raises START, and comp until ready first latches
    // it. An unknown trial or cmp makes both unknown.
    real offset  = 1.7;
    real vin     = 140.3;
    real sampled = 0.0;
    bit  sampled_known = 1'b0;
    bit  started = 1'b0;

    initial begin
        ready = 1'bx;
        comp  = 1'bx;
    end

    always @(negedge smp_top) begin
        sampled_known = smp !== 1'bx && !$isunknown(dac);
        sampled = smp ? vin : real'(dac) - 511.5;
    end

    always @(posedge clk) begin : ring
        real residue;
        real magnitude;
        #10;
        if (started) ready = 1'b0;
        if ($isunknown(cmp)) begin
            ready = 1'bx;
            comp  = 1'bx;
        end else if (cmp) begin
            #40;
            started = 1'b1;
            ready   = 1'b0;
            if (!sampled_known || $isunknown({dac, trim_p, trim_n})) begin
                ready = 1'bx;
                comp  = 1'bx;
            end else begin
                residue = sampled - (real'(dac) - 511.5) + offset - 0.25 * (real'(trim_p) - real'(trim_n));
                magnitude = residue < 0.0 ? -residue : residue;
                if (magnitude > 0.3) begin
                    #(60.0 + 200.0 / magnitude);
                    comp = residue > 0.0;
                    #3 ready = 1'b1;
                end
            end
        end
    end

    // Every output bit, 1 ns after each clock edge from the release on
    int samples      = 0;
    int rising_edges = 0;
    int unknown_bits = 0;
    int dones        = 0;
    bit sampling     = 1'b0;

    task automatic sample(string edge_name);
        logic [40:0] outputs = {data, done, cal_done, cal_fail, trim, smp, smp_top, dac, trim_p, trim_n, cmp};
        samples++;
        if (done === 1'b1) dones++;
        for (int i = 0; i < $bits(outputs); i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_bits++;
        end
        if ($isunknown(outputs) && unknown_bits <= 40)
            $display("unknown at the %s edge %0d after release: data %b done %b cal_done %b cal_fail %b trim %b",
                     edge_name, rising_edges, data, done, cal_done, cal_fail, trim,
                     " smp %b smp_top %b dac %b trim_p %b trim_n %b cmp %b", smp, smp_top, dac, trim_p, trim_n, cmp);
    endtask

    always @(posedge clk) if (sampling) begin
        rising_edges++;
        #1 sample("rising");
    end

    always @(negedge clk) if (sampling) begin
        #1 sample("falling");
    end

    initial begin
        rst_n = 1'bx;
        #200;
        rst_n = 1'b0;
        repeat (RESET_EDGES) @(posedge clk);
        #300;

        // start high through calibration, so that one conversion follows at once
        start = 1'b1;
        rst_n = 1'b1;
        sampling = 1'b1;
        repeat (11) @(posedge clk);
        #300 start = 1'b0;
        wait (rising_edges == SAMPLED_EDGES);
        #600;

        // without one whole conversion the count would cover too little, so it is not printed
        if (dones == 0 || cal_done !== 1'b1) begin
            $display("error: no calibration and conversion inside the sampled edges");
            $finish;
        end
        $display("reset_samples = %0d", samples);
        $display("reset_rising_edges = %0d", rising_edges);
        $display("reset_unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
