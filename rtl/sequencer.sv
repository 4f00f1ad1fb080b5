// EUCSAR successive-approximation sequencer
//
// A conversion takes twelve cycles of the 12 MHz clock. TRK tracks from the falling edge of
// cycle 11 to the falling edge of cycle 1, CLKC strobes the comparator on the rising edges of
// cycles 2 to 11, and each decision is taken on the falling edge that follows its strobe, where
// the DAC step it calls for is set. Every register except the cycle counter is clocked through a
// clock gate that opens only on the falling edges where it changes, to keep the sequencer's power
// near the leakage of its flip-flops.
module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       trk,
    output logic       clkc,
    output logic [7:0] pdn,
    output logic       pdnu,
    output logic [7:0] pup,
    output logic [7:0] ndn,
    output logic       ndnu,
    output logic [7:0] nup,
    output logic [9:0] dout,
    output logic       valid
);

    localparam logic [3:0] LAST_CYCLE = 4'd12;

    logic [3:0] cycle;
    logic       clk_n;

    assign clk_n = ~clk;

    // cycle counter, rising edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            cycle <= LAST_CYCLE;
        else
            cycle <= (cycle == LAST_CYCLE) ? 4'd1 : cycle + 4'd1;

    // comparator strobes, rising edges of cycles 2..11
    clock_gate strobe_gate (
        .clk      (clk),
        .enable   (cycle >= 4'd1 && cycle <= 4'd10),
        .gated_clk(clkc)
    );

    // falling-edge gates
    logic       end_of_conversion;
    logic [7:0] bank_step;
    logic       unit_step;
    logic [7:0] bank_clk;
    logic       unit_clk;
    logic       track_clk;
    logic       output_clk;

    assign end_of_conversion = (cycle == 4'd11);
    assign unit_step         = (cycle == 4'd10);

    // bank b steps after the decision of cycle 9 - b (D(b + 2))
    generate
        for (genvar b = 0; b < 8; b++) begin : bank
            assign bank_step[b] = (cycle == 4'(9 - b));

            clock_gate gate (
                .clk      (clk_n),
                .enable   (bank_step[b] || end_of_conversion),
                .gated_clk(bank_clk[b])
            );

            logic p_higher, n_higher;

            always_ff @(posedge bank_clk[b] or negedge rst_n)
                if (!rst_n) begin
                    p_higher <= 1'b0;
                    n_higher <= 1'b0;
                end else if (end_of_conversion) begin
                    p_higher <= 1'b0;
                    n_higher <= 1'b0;
                end else begin
                    p_higher <= comp;
                    n_higher <= ~comp;
                end

            assign pdn[b] = p_higher;
            assign ndn[b] = n_higher;
        end
    endgenerate

    // v-bank of the higher side discharges, g-bank of the lower side charges
    assign nup = pdn;
    assign pup = ndn;

    // C0 of the higher side after D1
    clock_gate unit_gate (
        .clk      (clk_n),
        .enable   (unit_step || end_of_conversion),
        .gated_clk(unit_clk)
    );

    always_ff @(posedge unit_clk or negedge rst_n)
        if (!rst_n) begin
            pdnu <= 1'b0;
            ndnu <= 1'b0;
        end else if (end_of_conversion) begin
            pdnu <= 1'b0;
            ndnu <= 1'b0;
        end else begin
            pdnu <= comp;
            ndnu <= ~comp;
        end

    // tracking switch
    clock_gate track_gate (
        .clk      (clk_n),
        .enable   (cycle == 4'd1 || end_of_conversion),
        .gated_clk(track_clk)
    );

    always_ff @(posedge track_clk or negedge rst_n)
        if (!rst_n)
            trk <= 1'b1;
        else
            trk <= end_of_conversion;

    // result, offset binary, held for a conversion; valid for one cycle
    clock_gate output_gate (
        .clk      (clk_n),
        .enable   (end_of_conversion || valid),
        .gated_clk(output_clk)
    );

    always_ff @(posedge output_clk or negedge rst_n)
        if (!rst_n) begin
            dout  <= 10'd0;
            valid <= 1'b0;
        end else if (end_of_conversion) begin
            dout  <= {pdn, pdnu, comp};
            valid <= 1'b1;
        end else begin
            valid <= 1'b0;
        end

endmodule
