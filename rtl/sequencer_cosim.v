// d_cosim wrapper: one input and one output vector, since vlnggen reorders ports (vlnggen wants a .v name)
module sequencer_cosim (
    input  logic [2:0]  digital_in,
    output logic [19:0] digital_out
);

    logic       trk, clkc, pdnu, ndnu, valid;
    logic [7:0] pdn, ndn;
    logic [9:0] dout;

    /* verilator lint_off PINCONNECTEMPTY */
    sequencer core (
        .clk  (digital_in[0]),
        .rst_n(digital_in[1]),
        .comp (digital_in[2]),
        .trk, .clkc, .pdn, .pdnu, .pup(), .ndn, .ndnu, .nup(), .dout, .valid
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // d_cosim garbles output vectors wider than 32 bits, and nup and pup are the same
    // registers as pdn and ndn, so only the distinct nets leave the wrapper
    assign digital_out = {ndnu, ndn, pdnu, pdn, clkc, trk};

    // one line a conversion for the convert bench
    always @(posedge valid) begin
        $display("EUCSAR code %0d", dout);
        $fflush();
    end

endmodule
