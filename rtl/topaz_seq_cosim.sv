// -----------------------------------------------------------------------------
// topaz_seq_cosim.sv  Sequencer wrapper for ngspice d_cosim
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

// The sequencer is seen as one input vector din[71:0] and one output vector
// dout[77:0]. ngspice's Icarus shim passes at most 32 bits through one port,
// so each vector is cut into ports of 32 bits or fewer. d_cosim fills a
// bracketed node list port by port in declaration order, and each port most
// significant bit first, so the node lists are those of the two whole vectors.
//
//   port         vector  bits    signal       list position
//   din_key      din     71:40   key[31:0]    input nodes 1 to 32
//   din_wdata    din     39:8    wdata[31:0]  input nodes 33 to 64
//   din_control  din     7:4     addr[3:0]    input nodes 65 to 68
//   din_control  din     3:2     op[1:0]      input nodes 69 and 70
//   din_control  din     1       rst_n        input node 71
//   din_control  din     0       clk          input node 72
//   dout_status  dout    77      spare (0)    output node 1
//   dout_status  dout    76      ready        output node 2
//   dout_status  dout    75      wake_boost   output node 3
//   dout_status  dout    74      sleep        output node 4
//   dout_status  dout    73      clamp        output node 5
//   dout_status  dout    72      hold         output node 6
//   dout_status  dout    71      search       output node 7
//   dout_status  dout    70      sl_en        output node 8
//   dout_key     dout    69:38   k[31:0]      output nodes 9 to 40
//   dout_write   dout    37      wl_en        output node 41
//   dout_write   dout    36      we           output node 42
//   dout_data    dout    35:4    d[31:0]      output nodes 43 to 74
//   dout_addr    dout    3:0     a[3:0]       output nodes 75 to 78
//
// The spare bit pads the output to 78 nodes and is held low.

module topaz_seq_cosim (
    input  wire [31:0] din_key,
    input  wire [31:0] din_wdata,
    input  wire [7:0]  din_control,
    output wire [7:0]  dout_status,
    output wire [31:0] dout_key,
    output wire [1:0]  dout_write,
    output wire [31:0] dout_data,
    output wire [3:0]  dout_addr
);

    wire [71:0] din;
    wire [77:0] dout;

    assign din = {din_key, din_wdata, din_control};
    assign {dout_status, dout_key, dout_write, dout_data, dout_addr} = dout;

    wire [3:0]  a;
    wire [31:0] d;
    wire [31:0] k;
    wire        we, wl_en, sl_en, search, hold, clamp, sleep, wake_boost, ready;

    topaz_seq sequencer (
        .clk        (din[0]),
        .rst_n      (din[1]),
        .op         (din[3:2]),
        .addr       (din[7:4]),
        .wdata      (din[39:8]),
        .key        (din[71:40]),
        .a          (a),
        .d          (d),
        .we         (we),
        .wl_en      (wl_en),
        .k          (k),
        .sl_en      (sl_en),
        .search     (search),
        .hold       (hold),
        .clamp      (clamp),
        .sleep      (sleep),
        .wake_boost (wake_boost),
        .ready      (ready)
    );

    assign dout = {1'b0, ready, wake_boost, sleep, clamp, hold, search, sl_en,
                   k, wl_en, we, d, a};

endmodule
