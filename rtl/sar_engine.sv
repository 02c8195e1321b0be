// The SAR engine calibrates the comparator trim at every reset release and then runs 10-bit
// conversions on request. Calibration holds both CDAC halves at the first trial state, releases
// the top plates as a conversion does and binary-searches the 5-bit trim, one decision a cycle.
// A conversion is two sample cycles, with the top plates opened at the falling edge in the middle
// of the second, and ten decision cycles MSB first. Each decision is taken at the rising edge from
// the ready and comp of the cycle just ended, and a comparison that never raised ready keeps its bit.

module sar_engine (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       ready,
    input  logic       comp,
    output logic [9:0] data,
    output logic       done,
    output logic       cal_done,
    output logic       cal_fail,
    output logic [4:0] trim,
    output logic       smp,
    output logic       smp_top,
    output logic [9:0] dac,
    output logic [4:0] trim_p,
    output logic [4:0] trim_n,
    output logic       cmp
);

    localparam logic [9:0] FIRST_TRIAL = 10'b10_0000_0000;
    localparam logic [4:0] FIRST_TRIM  = 5'b1_0000;

    typedef enum logic [2:0] {
        CAL_SAMPLE1,
        CAL_SAMPLE2,
        CAL_SEARCH,
        IDLE,
        SAMPLE1,
        SAMPLE2,
        CONVERT
    } state_t;

    state_t     state;
    logic [9:0] bit_mask;
    logic       hold;
    logic       top_open;
    logic [1:0] reset_pipe;
    logic       reset_n;

    // Reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // Decision of the cycle that just ended
    logic       keep;
    logic [4:0] trim_found;
    logic [4:0] trim_trial;
    logic [9:0] code_found;

    assign keep       = comp || !ready;
    assign trim_found = keep ? trim_p : (trim_p & ~bit_mask[4:0]);
    assign trim_trial = trim_found | bit_mask[5:1];
    assign code_found = keep ? dac : (dac & ~bit_mask);

    // Sequencer and SAR registers
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state    <= CAL_SAMPLE1;
            bit_mask <= '0;
            dac      <= FIRST_TRIAL;
            smp      <= 1'b0;
            hold     <= 1'b0;
            cmp      <= 1'b0;
            trim_p   <= '0;
            trim_n   <= '0;
            data     <= '0;
            done     <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            trim     <= '0;
        end else begin
            done <= 1'b0;

            case (state)
                CAL_SAMPLE1: state <= CAL_SAMPLE2;

                CAL_SAMPLE2: begin
                    state    <= CAL_SEARCH;
                    bit_mask <= {5'b0, FIRST_TRIM};
                    hold     <= 1'b1;
                    cmp      <= 1'b1;
                    trim_p   <= FIRST_TRIM;
                    trim_n   <= FIRST_TRIM;
                end

                // A trial t drives trim_n = 32 - t, half a step below the conversion level,
                // so that the search rounds. In five bits 32 - t is simply -t.
                CAL_SEARCH: begin
                    if (bit_mask[0]) begin
                        state    <= IDLE;
                        bit_mask <= '0;
                        smp      <= 1'b1;
                        hold     <= 1'b0;
                        cmp      <= 1'b0;
                        trim_p   <= '0;
                        trim_n   <= '0;
                        trim     <= trim_found;
                        cal_done <= 1'b1;
                        cal_fail <= (trim_found == 5'd0) || (trim_found == 5'd31);
                    end else begin
                        bit_mask <= bit_mask >> 1;
                        trim_p   <= trim_trial;
                        trim_n   <= -trim_trial;
                    end
                end

                IDLE: if (start) state <= SAMPLE1;

                SAMPLE1: state <= SAMPLE2;

                SAMPLE2: begin
                    state    <= CONVERT;
                    bit_mask <= FIRST_TRIAL;
                    smp      <= 1'b0;
                    hold     <= 1'b1;
                    cmp      <= 1'b1;
                    trim_p   <= trim;
                    trim_n   <= ~trim;
                end

                CONVERT: begin
                    if (bit_mask[0]) begin
                        if (start) state <= SAMPLE1;
                        else       state <= IDLE;
                        bit_mask <= '0;
                        dac      <= FIRST_TRIAL;
                        smp      <= 1'b1;
                        hold     <= 1'b0;
                        cmp      <= 1'b0;
                        trim_p   <= '0;
                        trim_n   <= '0;
                        data     <= code_found;
                        done     <= 1'b1;
                    end else begin
                        bit_mask <= bit_mask >> 1;
                        dac      <= code_found | (bit_mask >> 1);
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Top plates open at the falling edge in the middle of the second sample cycle, and hold
    // takes over at the next rising edge, so smp_top is an OR of two flops that never toggle
    // together and cannot glitch.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) top_open <= 1'b0;
        else          top_open <= (state == SAMPLE2) || (state == CAL_SAMPLE2);
    end

    assign smp_top = !(hold || top_open);

endmodule
