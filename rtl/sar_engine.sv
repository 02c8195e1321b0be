// The SAR engine calibrates the comparator trim at every reset release and then runs 10-bit
// conversions on request. Calibration holds both CDAC halves at the first trial state, releases
// the top plates as a conversion does and binary-searches the 5-bit trim, one decision a cycle.
// A conversion is two sample cycles, with the top plates opened at the falling edge in the middle
// of the second, and ten decision cycles MSB first. The comparator's ready and comp are asynchronous
// to clk, so one register (decision) samples them at each rising edge, and the trial word and trim
// that follow are decoded from that register and the word of the comparison it holds. A comparison
// that never raised ready keeps its bit. data and the trim code are registered one cycle after the
// last decision.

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
    logic       hold;
    logic       top_open;
    logic       cal_last;
    logic       conv_last;
    logic [1:0] reset_pipe;
    logic       reset_n;

    // Reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // The only register that reads ready and comp. It holds its value outside comparison cycles,
    // so that the last decision of a search survives the cycle in which its result is registered.
    logic decision;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) decision <= 1'b1;
        else if (cmp) decision <= comp || !ready;
    end

    // Word applied in the comparison that decision holds, and that comparison's bit. The bit above
    // the MSB (and above the trim's MSB) marks a search with no decision yet.
    logic [9:0]  word;
    logic [10:0] word_bit;
    logic [4:0]  trim_word;
    logic [5:0]  trim_bit;

    logic [9:0] code_found;
    logic [9:0] code_trial;
    logic [4:0] trim_found;
    logic [4:0] trim_trial;

    assign code_found = decision ? word : (word & ~word_bit[9:0]);
    assign code_trial = code_found | word_bit[10:1];
    assign trim_found = decision ? trim_word : (trim_word & ~trim_bit[4:0]);
    assign trim_trial = trim_found | trim_bit[5:1];

    // Switch controls
    // A trial t drives trim_n = 32 - t, half a step below the conversion level, so that the search
    // rounds. In five bits 32 - t is simply -t.
    always_comb begin
        dac    = FIRST_TRIAL;
        trim_p = '0;
        trim_n = '0;
        case (state)
            CAL_SEARCH: begin
                trim_p = trim_trial;
                trim_n = -trim_trial;
            end
            CONVERT: begin
                dac    = code_trial;
                trim_p = trim;
                trim_n = ~trim;
            end
            default: ;
        endcase
    end

    // Sequencer
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= CAL_SAMPLE1;
            word      <= '0;
            word_bit  <= '0;
            trim_word <= '0;
            trim_bit  <= '0;
            smp       <= 1'b0;
            hold      <= 1'b0;
            cmp       <= 1'b0;
            cal_last  <= 1'b0;
            conv_last <= 1'b0;
            data      <= '0;
            done      <= 1'b0;
            cal_done  <= 1'b0;
            cal_fail  <= 1'b0;
            trim      <= '0;
        end else begin
            cal_last  <= 1'b0;
            conv_last <= 1'b0;
            done      <= 1'b0;

            // results of the search that ended at the last edge
            if (cal_last) begin
                trim     <= trim_found;
                cal_done <= 1'b1;
                cal_fail <= (trim_found == 5'd0) || (trim_found == 5'd31);
            end
            if (conv_last) begin
                data <= code_found;
                done <= 1'b1;
            end

            case (state)
                CAL_SAMPLE1: state <= CAL_SAMPLE2;

                CAL_SAMPLE2: begin
                    state     <= CAL_SEARCH;
                    trim_word <= '0;
                    trim_bit  <= 6'b10_0000;
                    hold      <= 1'b1;
                    cmp       <= 1'b1;
                end

                CAL_SEARCH: begin
                    trim_word <= trim_trial;
                    trim_bit  <= trim_bit >> 1;
                    if (trim_bit[1]) begin
                        state    <= IDLE;
                        smp      <= 1'b1;
                        hold     <= 1'b0;
                        cmp      <= 1'b0;
                        cal_last <= 1'b1;
                    end
                end

                IDLE: if (start) state <= SAMPLE1;

                SAMPLE1: state <= SAMPLE2;

                SAMPLE2: begin
                    state    <= CONVERT;
                    word     <= '0;
                    word_bit <= 11'b100_0000_0000;
                    smp      <= 1'b0;
                    hold     <= 1'b1;
                    cmp      <= 1'b1;
                end

                CONVERT: begin
                    word     <= code_trial;
                    word_bit <= word_bit >> 1;
                    if (word_bit[1]) begin
                        if (start) state <= SAMPLE1;
                        else       state <= IDLE;
                        smp       <= 1'b1;
                        hold      <= 1'b0;
                        cmp       <= 1'b0;
                        conv_last <= 1'b1;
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
