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

    // After reset the counter idles through 14, 15 and 0 before cycle 1, so the first
    // conversion tracks for at least two and a half cycles after reset is released.
    localparam logic [3:0] RESET_CYCLE = 4'd14;

    logic [3:0] cycle;
    logic       clk_n;

    assign clk_n = ~clk;

    // cycle counter, rising edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            cycle <= RESET_CYCLE;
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
    logic [9:1] p_higher;
    logic [9:1] n_higher;
    logic [9:1] step_clk;
    logic       track_clk;
    logic       output_clk;

    assign end_of_conversion = (cycle == 4'd11);

    // step s follows the decision of cycle s + 1: banks b7..b0 for s = 1..8, then C0
    generate
        for (genvar s = 1; s <= 9; s++) begin : step
            logic p_side, n_side;

            clock_gate gate (
                .clk      (clk_n),
                .enable   (cycle == 4'(s + 1) || end_of_conversion),
                .gated_clk(step_clk[s])
            );

            always_ff @(posedge step_clk[s] or negedge rst_n)
                if (!rst_n) begin
                    p_side <= 1'b0;
                    n_side <= 1'b0;
                end else if (end_of_conversion) begin
                    p_side <= 1'b0;
                    n_side <= 1'b0;
                end else begin
                    p_side <= comp;
                    n_side <= ~comp;
                end

            assign p_higher[s] = p_side;
            assign n_higher[s] = n_side;
        end
    endgenerate

    // v-bank of the higher side discharges, g-bank of the lower side charges
    always_comb
        for (int b = 0; b < 8; b++) begin
            pdn[b] = p_higher[8 - b];
            ndn[b] = n_higher[8 - b];
        end

    assign nup  = pdn;
    assign pup  = ndn;
    assign pdnu = p_higher[9];
    assign ndnu = n_higher[9];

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
