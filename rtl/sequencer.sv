// EUCSAR successive-approximation sequencer
//
// A conversion takes twelve cycles of the 12 MHz clock: TRK tracks from the falling edge of
// cycle 11 to the falling edge of cycle 1, CLKC strobes the comparator on the rising edges of
// cycles 2 to 11, and each decision is taken on the falling edge that follows its strobe, where
// the DAC step it calls for is set. No register runs on the free clock: latched gates on it pass
// CLKC and a tracking clock (cycles 11, 12 and 1), and NAND gates on those pass a pulse only to
// the registers that change, their enables all launched on falling edges. The DAC steps hand on
// a token (the step written next follows the last one written), valid holds TRK through cycle
// 12, and a 2-bit count clocked only after reset times the idle cycles before the first
// conversion. Reset puts the samplers in hold, where their bootstrap capacitors charge, and
// TRK rises on the first falling edge after release.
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

    // DAC steps: step s takes the decision of the strobe before it (banks b7..b0 for s = 1..8,
    // then C0); written[0] stands for the end of tracking
    logic       converting;     // TRK low, and the idle cycles after reset done
    logic       armed;
    logic       idle;           // the idle count after reset runs
    logic [9:1] p_higher;
    logic [9:1] n_higher;
    logic [9:0] written;
    logic [9:1] next_step;

    assign converting = ~trk & armed;
    assign written[0] = converting;
    assign written[9:1] = p_higher | n_higher;
    assign next_step = written[8:0] & ~written[9:1];

    // Gates on the free clock. A gate enabled in cycle n passes the high half of cycle n + 1.
    // The strobe gate, enabled from cycle 1's falling edge to cycle 11's, passes the rising
    // edges of cycles 2..11; the tracking gate passes cycles 11, 12 and 1, and every cycle in
    // reset and until cycle 1, while the idle count runs.
    logic track_clk;

    clock_gate strobe_gate (
        .clk      (clk),
        .enable   (converting),
        .gated_clk(clkc)
    );

    clock_gate track_gate (
        .clk      (clk),
        .enable   (trk | written[9] | idle),
        .gated_clk(track_clk)
    );

    // Step s is written at the end of the strobe after step s - 1 (the falling edge after its
    // decision) and cleared at the end of the strobe after step 9 (cycle 11). A step whose
    // decision left both sides at 0 stays next and takes the following strobe's, so no decision
    // stops the sequence.
    generate
        for (genvar s = 1; s <= 9; s++) begin : step
            logic gated_clk_n;
            logic p_side, n_side;

            clock_gate #(.LATCHED(1'b0)) gate (
                .clk      (clkc),
                .enable   (next_step[s] | written[9]),
                .gated_clk(gated_clk_n)
            );

            // comp reaches D only while the step is next; 0 on the clearing edge
            always_ff @(posedge gated_clk_n or negedge rst_n)
                if (!rst_n) begin
                    p_side <= 1'b0;
                    n_side <= 1'b0;
                end else begin
                    p_side <= next_step[s] & comp;
                    n_side <= next_step[s] & ~comp;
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

    // Idle count after reset: 00 -> 01 -> 11 -> 10 on the first three rising edges after release,
    // through a gate that closes once it is done, so the first conversion ends tracking on the
    // falling edge after the third rising edge, as a 12-cycle count idling through 14, 15 and 0
    // would. armed is set on that falling edge and enables the strobes; it changes on a falling
    // edge, like every enable of a NAND gate. Every register resets to 0, so the all-zero state
    // is the reset state.
    localparam logic [1:0] IDLE_DONE  = 2'b10;
    localparam logic [1:0] IDLE_RESET = 2'b00;

    logic [1:0] idle_count;
    logic       idle_clk;

    assign idle = (idle_count != IDLE_DONE);

    clock_gate idle_gate (
        .clk      (track_clk),
        .enable   (idle),
        .gated_clk(idle_clk)
    );

    always_ff @(posedge idle_clk or negedge rst_n)
        if (!rst_n)
            idle_count <= IDLE_RESET;
        else
            idle_count <= {idle_count[0], ~idle_count[1]};

    always_ff @(negedge idle_clk or negedge rst_n)
        if (!rst_n)
            armed <= 1'b0;
        else
            armed <= ~idle;

    // tracking switch: set on the edge that clears the steps (cycle 11), held while valid is high
    // (cycle 12) or the idle count runs, cleared on cycle 1's falling edge. Reset clears it so
    // the samplers hold: a boost capacitor charges only in hold, and one never charged, or
    // drained by a long track, leaves its switch's gate barely above the input.
    always_ff @(negedge track_clk or negedge rst_n)
        if (!rst_n)
            trk <= 1'b0;
        else
            trk <= written[9] | valid | idle;

    // valid for one cycle from cycle 11's falling edge
    always_ff @(negedge track_clk or negedge rst_n)
        if (!rst_n)
            valid <= 1'b0;
        else
            valid <= written[9];

    // result, offset binary, held for a conversion: taken on cycle 11's falling edge through gates
    // that pass only that one of the tracking gate's pulses, in two halves since a gate drives at
    // most 8; D0 is the decision of the tenth strobe
    logic [1:0] result_clk_n;
    logic [9:0] result;

    assign result = {pdn, pdnu, written[9] & comp};

    generate
        for (genvar h = 0; h < 2; h++) begin : result_half
            clock_gate #(.LATCHED(1'b0)) gate (
                .clk      (track_clk),
                .enable   (written[9]),
                .gated_clk(result_clk_n[h])
            );

            always_ff @(posedge result_clk_n[h] or negedge rst_n)
                if (!rst_n)
                    dout[5 * h +: 5] <= 5'd0;
                else
                    dout[5 * h +: 5] <= result[5 * h +: 5];
        end
    endgenerate

endmodule
