// sar_engine packed into vectors for ngspice d_cosim

// The ports of a Verilated top module are sorted, so d_cosim would see them in an order of its own
// choosing. We pack them into one input vector and two output vectors instead. The outputs are
// split because the d_cosim shim reads each port with a 32-bit shift, which loses every bit
// above bit 31 of a wider port. The Makefile checks the order Verilator gave the two vectors.
module sar_engine_cosim (
    input  logic [4:0]  in_bits,
    output logic [22:0] drive_bits,
    output logic [17:0] status_bits
);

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

    sar_engine engine (
        .clk      (in_bits[4]),
        .rst_n    (in_bits[3]),
        .start    (in_bits[2]),
        .ready    (in_bits[1]),
        .comp     (in_bits[0]),
        .data     (data),
        .done     (done),
        .cal_done (cal_done),
        .cal_fail (cal_fail),
        .trim     (trim),
        .smp      (smp),
        .smp_top  (smp_top),
        .dac      (dac),
        .trim_p   (trim_p),
        .trim_n   (trim_n),
        .cmp      (cmp)
    );

    // d_cosim takes the MSB of each vector first
    assign drive_bits  = {smp, smp_top, cmp, dac, trim_p, trim_n};
    assign status_bits = {data, done, cal_done, cal_fail, trim};

endmodule
