// d_cosim wrapper: one input and one output vector, since vlnggen reorders ports (vlnggen wants a .v name)
module sequencer_cosim (
    input  logic [2:0]  digital_in,
    output logic [46:0] digital_out
);

    logic       trk, clkc, pdnu, ndnu, valid;
    logic [7:0] pdn, pup, ndn, nup;
    logic [9:0] dout;

    sequencer core (
        .clk  (digital_in[0]),
        .rst_n(digital_in[1]),
        .comp (digital_in[2]),
        .trk, .clkc, .pdn, .pdnu, .pup, .ndn, .ndnu, .nup, .dout, .valid
    );

    assign digital_out = {valid, dout, nup, ndnu, ndn, pup, pdnu, pdn, clkc, trk};

    // one line a conversion for the convert bench
    always @(posedge valid) begin
        $display("EUCSAR code %0d", dout);
        $fflush();
    end

endmodule
