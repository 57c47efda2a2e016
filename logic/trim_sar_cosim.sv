// Trim search wrapper for d_cosim

`timescale 1ns / 1ps

// vlnggen sorts the ports of the top module, so every signal travels in
// one vector each way. d_cosim lists a vector MSB first:
//   din  = {thr[3:0], dec, en, clk}
//   dout = {cmp_en, code[6:0], half, done, rx_data}
module trim_sar_cosim (
    input  logic [6:0]  din,
    output logic [10:0] dout
);

    trim_sar search (
        .clk    (din[0]),
        .en     (din[1]),
        .dec    (din[2]),
        .thr    (din[6:3]),
        .code   (dout[9:3]),
        .half   (dout[2]),
        .done   (dout[1]),
        .rx_data(dout[0]),
        .cmp_en (dout[10])
    );

endmodule
