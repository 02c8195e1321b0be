`timescale 1ns/1ps

// Self-checking testbench of the SAR engine: its RTL, then its timed gate netlist under the same scenarios
module engine_bench;

    localparam real PERIOD = 1000.0;
    localparam int  MAX_CYCLES = 30000;

    // comparator model, in LSB of the converter and ns after the rising edge
    localparam real TRIM_UNIT      = 0.25;   // per unit of trim_p - trim_n
    localparam real DECISION_BASE  = 60.0;
    localparam real DECISION_SLOPE = 200.0;  // ns LSB, so inputs below about 0.25 LSB time out
    localparam real COMP_LEAD      = 3.0;
    localparam real FIRST_START    = 50.0;
    localparam real LAST_START     = 120.0;
    localparam real RING_RESET     = 10.0;

    // A ready later than this counts as a timeout, so that functional checks stay clear of the
    // sampling aperture. The order test drives ready and comp inside it on purpose.
    localparam real LATEST_READY = 990.0;

    // bench timing after each rising edge
    localparam real CHECK_AT    = 40.0;
    localparam real STIMULUS_AT = 300.0;
    localparam real LATE_CHECK  = 600.0;

    // Changes of comp || !ready closer than this before an edge may reach some flops and not others,
    // so either decision is accepted there. It must exceed the netlist's deepest path.
    localparam real APERTURE = 10.0;

    typedef enum int {
        CONVERSIONS,
        TIMEOUTS,
        TRIM_ENDS,
        START_HELD,
        START_IN_CAL,
        RESET_MID_CONVERSION,
        CYCLE_OUTPUTS,
        ORDER,
        CHECK_COUNT
    } check_t;

    int     failures [CHECK_COUNT];
    int     cases    [CHECK_COUNT];
    check_t current;

    // Engines
    typedef struct packed {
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
    } engine_outputs_t;

    logic            clk   = 1'b0;
    logic            rst_n = 1'b0;
    logic            start = 1'b0;
    logic            ready = 1'b0;
    logic            comp  = 1'b0;
    logic            gates = 1'b0;
    engine_outputs_t from_rtl;
    engine_outputs_t from_gates;
    engine_outputs_t seen;

    sar_engine rtl_engine (
        .clk, .rst_n, .start, .ready, .comp,
        .data(from_rtl.data), .done(from_rtl.done), .cal_done(from_rtl.cal_done), .cal_fail(from_rtl.cal_fail),
        .trim(from_rtl.trim), .smp(from_rtl.smp), .smp_top(from_rtl.smp_top), .dac(from_rtl.dac),
        .trim_p(from_rtl.trim_p), .trim_n(from_rtl.trim_n), .cmp(from_rtl.cmp)
    );

    sar_engine_gates gate_engine (
        .clk, .rst_n, .start, .ready, .comp,
        .data(from_gates.data), .done(from_gates.done), .cal_done(from_gates.cal_done), .cal_fail(from_gates.cal_fail),
        .trim(from_gates.trim), .smp(from_gates.smp), .smp_top(from_gates.smp_top), .dac(from_gates.dac),
        .trim_p(from_gates.trim_p), .trim_n(from_gates.trim_n), .cmp(from_gates.cmp)
    );

    // Both engines see every stimulus, and the bench reads the one under test.
    assign seen = gates ? from_gates : from_rtl;

    wire [9:0] data     = seen.data;
    wire       done     = seen.done;
    wire       cal_done = seen.cal_done;
    wire       cal_fail = seen.cal_fail;
    wire [4:0] trim     = seen.trim;
    wire       smp      = seen.smp;
    wire       smp_top  = seen.smp_top;
    wire [9:0] dac      = seen.dac;
    wire [4:0] trim_p   = seen.trim_p;
    wire [4:0] trim_n   = seen.trim_n;
    wire       cmp      = seen.cmp;

    always #(PERIOD / 2) clk = ~clk;

    // Seeded draws
    localparam int unsigned SEED = 32'h2545_f491;

    int unsigned random_state = SEED;

    function automatic real uniform(real low, real high);
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return low + (high - low) * real'(random_state) / 4294967296.0;
    endfunction

    function automatic string bench_name();
        return gates ? "gates" : "rtl";
    endfunction

    function automatic void fail(check_t check, string text);
        failures[check]++;
        if (failures[check] <= 20)
            $display("fail %s %s at %.1f us: %s", bench_name(), check.name(), $realtime / 1000.0, text);
    endfunction

    // Reference state
    typedef enum int {REF_RESET, REF_SYNC, REF_CAL, REF_IDLE, REF_CONV} phase_t;

    phase_t     phase = REF_RESET;
    int         step;
    int         search_bit;
    logic [9:0] code_word;
    logic [4:0] trim_word;
    logic [9:0] data_ref;
    logic [4:0] trim_ref;
    bit         done_ref;
    bit         cal_done_ref;
    bit         cal_fail_ref;
    bit         cal_due;
    bit         conv_due;
    bit         cal_new;
    bit         conv_new;
    real        sampled_ref;

    // an order-test decision that the engine's outputs must settle
    bit         open;
    bit         open_last;
    bit         open_cal;
    int         open_bit;

    int         cal_results;
    int         conv_results;
    real        conv_input;
    bit         transfer_check = 1'b1;

    // Comparator model
    real offset = 0.0;     // input-referred, before the trim
    real vin    = 0.0;     // differential input
    bit  dead   = 1'b0;    // a ring that never decides
    real sampled = 0.0;    // top-plate differential held when the plates float

    function automatic real level(logic [9:0] code);
        return real'(code) - 511.5;
    endfunction

    function automatic real race_input(real held, logic [9:0] code, logic [4:0] plus, logic [4:0] minus);
        return held - level(code) + offset - TRIM_UNIT * (real'(plus) - real'(minus));
    endfunction

    function automatic bit times_out(real residue, real delay);
        real magnitude = residue < 0.0 ? -residue : residue;
        if (dead || magnitude == 0.0) return 1'b1;
        return delay + DECISION_BASE + DECISION_SLOPE / magnitude > LATEST_READY;
    endfunction

    function automatic real decision_time(real residue);
        real magnitude = residue < 0.0 ? -residue : residue;
        return DECISION_BASE + DECISION_SLOPE / magnitude;
    endfunction

    always @(negedge smp_top) sampled = smp ? vin : level(dac);

    // Forced races of the order test
    localparam int MAX_RACES = 512;

    typedef enum int {FREE, KNOWN, EITHER} race_kind_t;

    bit         forcing = 1'b0;
    int         race_total;
    int         race_next;
    bit         race_ready_first [MAX_RACES];
    real        race_later [MAX_RACES];
    real        race_gap [MAX_RACES];
    race_kind_t race_kind = FREE;
    bit         race_keep;
    real        race_delay = FIRST_START;
    int         timeouts_cal;
    int         timeouts_conv;
    int         races_either;
    int         either_kept;
    int         either_cleared;
    real        deepest_path = -1.0;
    real        closest_inside = 1.0e9;

    // values that comp || !ready takes in the aperture before the edge, for changes at these offsets
    function automatic bit [1:0] keep_values(bit comp_before, bit comp_after, real comp_at, real ready_at);
        real       moments [3];
        bit [1:0]  values = 2'b00;
        moments = '{-APERTURE, comp_at, ready_at};
        foreach (moments[i]) begin
            if (moments[i] >= -APERTURE && moments[i] < 0.0) begin
                values[((moments[i] >= comp_at) ? comp_after : comp_before) || !(moments[i] >= ready_at)] = 1'b1;
            end
        end
        return values;
    endfunction

    task automatic launch_forced(real now);
        bit       comp_before = comp;
        bit       comp_after = !comp;
        real      comp_at;
        real      ready_at;
        bit [1:0] values;
        int       index = race_next;
        race_next++;
        cases[ORDER]++;
        if (race_ready_first[index]) begin
            ready_at = race_later[index] - race_gap[index];
            comp_at  = race_later[index];
        end else begin
            comp_at  = race_later[index] - race_gap[index];
            ready_at = race_later[index];
        end
        values = keep_values(comp_before, comp_after, comp_at, ready_at);
        race_kind = values == 2'b11 ? EITHER : KNOWN;
        race_keep = values[1];
        if (race_kind == EITHER) races_either++;
        fork
            begin
                automatic real wait_comp = PERIOD - now + comp_at;
                automatic bit  value = comp_after;
                #(wait_comp);
                comp = value;
            end
            begin
                automatic real wait_ready = PERIOD - now + ready_at;
                #(wait_ready);
                ready = 1'b1;
            end
        join_none
    endtask

    // start_gen resets the ring after every edge and raises START while cmp is high
    initial forever begin
        real residue;
        @(posedge clk);
        #(RING_RESET);
        ready = 1'b0;
        race_kind = FREE;
        if (cmp) begin
            race_delay = uniform(FIRST_START, LAST_START);
            #(race_delay - RING_RESET);
            if (forcing && race_next < race_total) begin
                launch_forced(race_delay);
            end else begin
                residue = race_input(sampled, dac, trim_p, trim_n);
                if (times_out(residue, race_delay)) begin
                    if (phase == REF_CAL) timeouts_cal++;
                    else timeouts_conv++;
                end else begin
                    #(decision_time(residue) - COMP_LEAD);
                    comp = residue > 0.0;
                    #(COMP_LEAD);
                    ready = 1'b1;
                end
            end
        end
    end

    // Reference of the engine, one step a rising edge
    function automatic logic [4:0] trim_trial();
        return trim_word | (5'd1 << search_bit);
    endfunction

    function automatic logic [9:0] code_trial();
        return code_word | (10'd1 << search_bit);
    endfunction

    function automatic bit decide(logic [9:0] code, logic [4:0] plus, logic [4:0] minus, bit last, bit in_cal);
        real residue;
        case (race_kind)
            KNOWN: return race_keep;
            EITHER: begin
                open      = 1'b1;
                open_last = last;
                open_cal  = in_cal;
                open_bit  = search_bit;
                return 1'b1;
            end
            default: begin
                residue = race_input(sampled_ref, code, plus, minus);
                return times_out(residue, race_delay) || residue > 0.0;
            end
        endcase
    endfunction

    always @(negedge rst_n) begin
        phase        = REF_RESET;
        data_ref     = '0;
        trim_ref     = '0;
        done_ref     = 1'b0;
        cal_done_ref = 1'b0;
        cal_fail_ref = 1'b0;
        cal_due      = 1'b0;
        conv_due     = 1'b0;
        open         = 1'b0;
    end

    always @(negedge clk) begin
        if (phase == REF_CAL && step == 1) sampled_ref = level(10'd512);
        if (phase == REF_CONV && step == 1) sampled_ref = vin;
    end

    always @(posedge clk) begin
        done_ref = 1'b0;
        cal_new  = 1'b0;
        conv_new = 1'b0;
        if (rst_n) advance();
    end

    task automatic advance();
        if (cal_due) begin
            trim_ref     = trim_word;
            cal_done_ref = 1'b1;
            cal_fail_ref = trim_word == 5'd0 || trim_word == 5'd31;
            cal_due      = 1'b0;
            cal_new      = 1'b1;
        end
        if (conv_due) begin
            data_ref = code_word;
            done_ref = 1'b1;
            conv_due = 1'b0;
            conv_new = 1'b1;
        end

        case (phase)
            REF_RESET: phase = REF_SYNC;
            REF_SYNC: begin
                phase = REF_CAL;
                step  = 0;
            end
            REF_CAL: begin
                if (step == 1) begin
                    trim_word  = '0;
                    search_bit = 4;
                end else if (step >= 2) begin
                    if (decide(10'd512, trim_trial(), -trim_trial(), search_bit == 0, 1'b1))
                        trim_word = trim_trial();
                    if (search_bit == 0) begin
                        phase   = REF_IDLE;
                        cal_due = 1'b1;
                    end
                    search_bit--;
                end
                step++;
            end
            REF_IDLE: if (start) begin
                phase = REF_CONV;
                step  = 0;
            end
            REF_CONV: begin
                if (step == 1) begin
                    code_word  = '0;
                    search_bit = 9;
                    conv_input = sampled_ref;
                end else if (step >= 2) begin
                    if (decide(code_trial(), trim_ref, ~trim_ref, search_bit == 0, 1'b0))
                        code_word = code_trial();
                    if (search_bit == 0) conv_due = 1'b1;
                    search_bit--;
                end
                step++;
                if (conv_due) begin
                    phase = start ? REF_CONV : REF_IDLE;
                    step  = 0;
                end
            end
            default: ;
        endcase
    endtask

    // Checks after each edge
    task automatic compare(string what, logic [9:0] actual, logic [9:0] expected);
        if (actual !== expected) fail(CYCLE_OUTPUTS, $sformatf("%s %0d, expected %0d", what, actual, expected));
    endtask

    task automatic settle_open_decision();
        logic [4:0] trim_kept = trim_trial();
        logic [9:0] code_kept = code_trial();
        if (open_cal) begin
            if (trim_n !== -trim_p)
                fail(ORDER, $sformatf("trim_p %0d and trim_n %0d of two decisions", trim_p, trim_n));
            if (trim_p === (trim_kept & ~(5'd1 << open_bit))) begin
                trim_word &= ~(5'd1 << open_bit);
                either_cleared++;
            end else if (trim_p === trim_kept) begin
                either_kept++;
            end else begin
                fail(ORDER, $sformatf("trim_p %0d is neither decision's trial", trim_p));
            end
        end else begin
            if (trim_n !== ~trim_p)
                fail(ORDER, $sformatf("trim_n %0d is not the complement of trim_p %0d", trim_n, trim_p));
            if (dac === (code_kept & ~(10'd1 << open_bit))) begin
                code_word &= ~(10'd1 << open_bit);
                either_cleared++;
            end else if (dac === code_kept) begin
                either_kept++;
            end else begin
                fail(ORDER, $sformatf("dac %0d is neither decision's trial", dac));
            end
        end
        open = 1'b0;
    endtask

    // The last decision of a search shows only in its result, which is held at the reference's result
    // cycle even by an engine that registered it a cycle early. Within the order test the results are
    // compared without their strobes for the same reason, and the cycle checks judge the strobes.
    task automatic settle_open_result();
        if (open_cal && cal_new) begin
            if (trim === (trim_ref & ~5'd1)) begin
                trim_ref &= ~5'd1;
                either_cleared++;
            end else if (trim === trim_ref) begin
                either_kept++;
            end else begin
                fail(ORDER, $sformatf("trim %0d is neither decision's code", trim));
            end
            cal_fail_ref = trim_ref == 5'd0 || trim_ref == 5'd31;
            open = 1'b0;
        end
        if (!open_cal && conv_new) begin
            if (data === (data_ref & ~10'd1)) begin
                data_ref &= ~10'd1;
                either_cleared++;
            end else if (data === data_ref) begin
                either_kept++;
            end else begin
                fail(ORDER, $sformatf("data %0d is neither decision's code", data));
            end
            open = 1'b0;
        end
    endtask

    task automatic check_cycle(bit late);
        logic [9:0] dac_expected = 10'd512;
        logic [4:0] plus = '0;
        logic [4:0] minus = '0;
        bit         smp_expected = 1'b0;
        bit         cmp_expected = 1'b0;
        bit         top_expected = 1'b1;

        case (phase)
            REF_CAL: begin
                cmp_expected = step >= 2;
                top_expected = step == 0 || (step == 1 && !late);
                if (step >= 2) begin
                    plus  = trim_trial();
                    minus = -plus;
                end
            end
            REF_IDLE: smp_expected = 1'b1;
            REF_CONV: begin
                if (step < 2) begin
                    smp_expected = 1'b1;
                    top_expected = step == 0 || !late;
                end else begin
                    cmp_expected = 1'b1;
                    top_expected = 1'b0;
                    dac_expected = code_trial();
                    plus         = trim_ref;
                    minus        = ~trim_ref;
                end
            end
            default: ;
        endcase

        cases[CYCLE_OUTPUTS]++;
        compare("smp_top", 10'(smp_top), 10'(top_expected));
        if (late) return;
        compare("smp", 10'(smp), 10'(smp_expected));
        compare("cmp", 10'(cmp), 10'(cmp_expected));
        compare("dac", dac, dac_expected);
        compare("trim_p", 10'(trim_p), 10'(plus));
        compare("trim_n", 10'(trim_n), 10'(minus));
        compare("data", data, data_ref);
        compare("done", 10'(done), 10'(done_ref));
        compare("cal_done", 10'(cal_done), 10'(cal_done_ref));
        compare("cal_fail", 10'(cal_fail), 10'(cal_fail_ref));
        compare("trim", 10'(trim), 10'(trim_ref));
    endtask

    // results of the scenario under way, the reference's own against the ideal transfer too
    task automatic check_results();
        int ideal;
        real rounded;
        if (cal_new) begin
            cal_results++;
            cases[current]++;
            if ((cal_done !== 1'b1 && current != ORDER) || trim !== trim_ref || cal_fail !== cal_fail_ref)
                fail(current, $sformatf("calibration gave trim %0d cal_fail %b, expected %0d %b",
                                        trim, cal_fail, trim_ref, cal_fail_ref));
        end
        if (conv_new) begin
            conv_results++;
            cases[current]++;
            if ((done !== 1'b1 && current != ORDER) || data !== data_ref)
                fail(current, $sformatf("input %.3f converted to %0d, expected %0d", conv_input, data, data_ref));
            rounded = conv_input + 511.0;
            ideal = int'(rounded);
            if (ideal < 0) ideal = 0;
            if (ideal > 1023) ideal = 1023;
            if (transfer_check && !forcing && (int'(data_ref) - ideal > 1 || ideal - int'(data_ref) > 1))
                fail(current, $sformatf("reference code %0d of input %.3f is off the transfer", data_ref, conv_input));
        end
    endtask

    int cycle_count;

    initial forever begin
        @(posedge clk);
        #(CHECK_AT);
        cycle_count++;
        if (open && !open_last) settle_open_decision();
        if (open && open_last) settle_open_result();
        check_cycle(1'b0);
        check_results();
        #(LATE_CHECK - CHECK_AT);
        check_cycle(1'b1);
        if (cycle_count > MAX_CYCLES) begin
            $display("error %s: more than %0d cycles", bench_name(), MAX_CYCLES);
            $finish;
        end
    end

    // Scenario steps, each resuming 300 ns after an edge
    task automatic next(int edges);
        repeat (edges) @(posedge clk);
        #(STIMULUS_AT);
    endtask

    // reset held for two edges, released at a phase of its own; returns with the trim registered
    task automatic calibrate(real new_offset, real release_after);
        int results = cal_results;
        rst_n  = 1'b0;
        offset = new_offset;
        next(2);
        #(release_after);
        rst_n = 1'b1;
        next(10);
        if (cal_results != results + 1) fail(current, "no calibration after the reset release");
    endtask

    task automatic convert(real input_lsb);
        vin   = input_lsb;
        start = 1'b1;
        next(1);
        start = 1'b0;
        next(13);
    endtask

    // input at which trial code meets the calibrated comparator
    function automatic real threshold(int code);
        return level(10'(code)) - offset + TRIM_UNIT * (2.0 * real'(trim_ref) - 31.0);
    endfunction

    task automatic run_conversions();
        real ends [12] = '{-700.0, -520.0, -511.6, -511.2, -510.7, -255.0, 255.0, 510.2, 510.8, 511.3, 520.0, 700.0};
        int  transitions [10] = '{1, 2, 256, 511, 512, 513, 768, 1000, 1022, 1023};
        real steps [5] = '{-0.4, -0.1, 0.0, 0.1, 0.4};

        current = CONVERSIONS;
        calibrate(2.37, 250.0);
        foreach (ends[i]) convert(ends[i]);
        for (int i = -30; i <= 30; i++) convert(0.1 * real'(i));
        foreach (transitions[i]) foreach (steps[j]) convert(threshold(transitions[i]) + steps[j]);

        calibrate(-3.81, 410.0);
        repeat (120) convert(uniform(-530.0, 530.0));
    endtask

    task automatic run_timeouts();
        int trials_on_trip [6] = '{16, 24, 8, 20, 17, 30};
        int cal_before;
        int conv_before;

        current = TIMEOUTS;
        cal_before  = timeouts_cal;
        conv_before = timeouts_conv;

        // offsets that put a trim trial exactly on the comparator's trip point
        foreach (trials_on_trip[i]) begin
            calibrate(TRIM_UNIT * (2.0 * real'(trials_on_trip[i]) - 32.0), 330.0);
            convert(-50.5);
        end

        // inputs on a code threshold time out the comparison of that trial
        calibrate(1.13, 520.0);
        for (int code = 500; code < 524; code++) convert(threshold(code));

        // a ring that never decides keeps every bit
        dead = 1'b1;
        calibrate(0.0, 280.0);
        if (trim_ref !== 5'd31) fail(TIMEOUTS, $sformatf("dead ring's reference trim %0d", trim_ref));
        transfer_check = 1'b0;
        convert(-300.0);
        if (data_ref !== 10'd1023) fail(TIMEOUTS, $sformatf("dead ring's reference code %0d", data_ref));
        transfer_check = 1'b1;
        dead = 1'b0;

        if (timeouts_cal == cal_before) fail(TIMEOUTS, "no comparison timed out in calibration");
        if (timeouts_conv == conv_before) fail(TIMEOUTS, "no comparison timed out in a conversion");
    endtask

    task automatic run_trim_ends();
        real offsets [4] = '{9.0, -9.0, 7.25, -7.25};
        int  codes [4] = '{31, 0, 30, 1};

        current = TRIM_ENDS;
        foreach (offsets[i]) begin
            calibrate(offsets[i], 150.0 + 100.0 * real'(i));
            if (trim_ref !== 5'(codes[i]))
                fail(TRIM_ENDS, $sformatf("reference trim %0d for offset %.2f, expected %0d", trim_ref, offsets[i], codes[i]));
            transfer_check = codes[i] != 0 && codes[i] != 31;
            convert(-100.3);
            convert(200.6);
        end
        transfer_check = 1'b1;
    endtask

    // start high through twenty conversions, a new input in each first sample cycle
    task automatic run_start_held();
        int results_before;

        current = START_HELD;
        calibrate(-1.42, 610.0);
        results_before = conv_results;
        start  = 1'b1;
        next(1);
        for (int i = 0; i < 20; i++) begin
            vin = uniform(-515.0, 515.0);
            if (i == 19) start = 1'b0;
            next(12);
        end
        next(2);
        if (conv_results != results_before + 20) fail(START_HELD, "the reference did not convert twenty times");
    endtask

    task automatic run_start_in_cal();
        int dones;

        current = START_IN_CAL;

        // start high from the reset on: the conversion starts at the first edge in idle
        start = 1'b1;
        vin   = 123.4;
        calibrate(0.61, 640.0);
        next(1);
        start = 1'b0;
        next(13);

        // a request that ends before calibration does is never taken
        rst_n = 1'b0;
        next(2);
        rst_n = 1'b1;
        next(4);
        start = 1'b1;
        next(3);
        start = 1'b0;
        dones = 0;
        repeat (20) begin
            next(1);
            if (done === 1'b1) dones++;
        end
        cases[START_IN_CAL]++;
        if (dones != 0) fail(START_IN_CAL, "a request during calibration was converted later");
    endtask

    // reset pulled in conversion cycle k, with another offset, so calibration must rerun
    task automatic run_reset_mid_conversion();
        int  pulled_in [6] = '{0, 1, 2, 6, 11, 12};
        real offsets [2] = '{4.4, -2.9};

        current = RESET_MID_CONVERSION;
        foreach (pulled_in[i]) begin
            calibrate(offsets[i % 2], 200.0);
            vin   = 77.7;
            start = 1'b1;
            next(1);
            start = i == 5;
            if (pulled_in[i] > 0) next(pulled_in[i]);
            #(100.0 * real'(i));
            calibrate(offsets[(i + 1) % 2], 90.0 * real'(i));
            start = 1'b0;
            convert(-33.3);
        end
    endtask

    // ready and comp around the edge, in both orders, in calibration and conversion
    task automatic run_order();
        real coarse [16] = '{-40.0, -20.0, -12.0, -6.0, -3.3, -2.1, -1.45, -0.95, -0.63, -0.41,
                             -0.27, -0.17, -0.07, 0.04, 0.6, 3.0};
        real gaps [2] = '{0.05, 0.6};
        real offsets [$];
        int  conversions;

        current = ORDER;
        foreach (coarse[i]) offsets.push_back(coarse[i]);
        for (int i = 0; i < 75; i++) offsets.push_back(-3.0 + 0.043 * real'(i));

        race_total = 0;
        foreach (offsets[i]) foreach (gaps[j]) for (int order = 0; order < 2; order++) begin
            race_ready_first[race_total] = order == 1;
            race_later[race_total]       = offsets[i];
            race_gap[race_total]         = gaps[j];
            if (offsets[i] < 0.0 && -offsets[i] < closest_inside) closest_inside = -offsets[i];
            race_total++;
        end

        if (deepest_path <= 0.0 || deepest_path >= APERTURE)
            fail(ORDER, $sformatf("deepest path %.2f ns, outside the aperture of %.1f ns", deepest_path, APERTURE));
        if (closest_inside >= deepest_path) fail(ORDER, "no change inside the deepest path");

        // calibration searches
        forcing   = 1'b1;
        race_next = 0;
        while (race_next < race_total) calibrate(0.0, 350.0);

        // back-to-back conversions
        forcing = 1'b0;
        calibrate(0.0, 350.0);
        forcing   = 1'b1;
        race_next = 0;
        vin       = 0.0;
        start     = 1'b1;
        next(1);
        conversions = (race_total + 9) / 10;
        for (int i = 0; i < conversions; i++) begin
            if (i == conversions - 1) start = 1'b0;
            next(12);
        end
        next(2);
        forcing = 1'b0;
    endtask

    function automatic void report(check_t check, string what);
        if (cases[check] == 0) fail(check, "nothing checked");
        $display("result %s %s failures %0d cases %0d %s", bench_name(), check.name(), failures[check], cases[check], what);
    endfunction

    task automatic run_all();
        random_state = SEED;
        foreach (failures[i]) begin
            failures[i] = 0;
            cases[i]    = 0;
        end
        timeouts_cal   = 0;
        timeouts_conv  = 0;
        races_either   = 0;
        either_kept    = 0;
        either_cleared = 0;

        run_conversions();
        run_timeouts();
        run_trim_ends();
        run_start_held();
        run_start_in_cal();
        run_reset_mid_conversion();
        if (gates) run_order();

        report(CONVERSIONS, "conversions and calibrations");
        report(TIMEOUTS, $sformatf("results, %0d timeouts in calibration and %0d in conversions",
                                   timeouts_cal, timeouts_conv));
        report(TRIM_ENDS, "results");
        report(START_HELD, "results");
        report(START_IN_CAL, "results");
        report(RESET_MID_CONVERSION, "results");
        report(CYCLE_OUTPUTS, "cycle checks");
        if (gates)
            report(ORDER, $sformatf("races and results, %0d races inside the aperture (%0d kept, %0d cleared), closest %.2f ns before the edge, deepest path %.2f ns",
                                    races_either, either_kept, either_cleared, closest_inside, deepest_path));
        $display("result %s end", bench_name());
    endtask

    initial begin
        current = CONVERSIONS;
        void'($value$plusargs("deepest_path_ns=%f", deepest_path));
        // one call site, because Verilator inlines every task into each caller
        for (int pass = 0; pass < 2; pass++) begin
            gates = pass == 1;
            run_all();
        end
        $finish;
    end

endmodule
