// EUCSAR sequencer: self-checking bench around the real-number model (Icarus, -g2012)
//
// rtl/sequencer.sv drives model/eucsar_model.sv (nominal parameters: ideal weights, noise off)
// at 12 MHz, and the model's comparator output is the sequencer's comp. The checker watches only
// the sequencer's ports and the decisions it sees on comp; it predicts each DAC step, the code
// and the timing from those, never from the RTL's internal signals. It checks every conversion:
//   - two cycles of tracking (the first conversion after a reset: two or three, TRK rising on
//     the first falling clock edge after release), then ten strobes on rising clock edges, none
//     while TRK is high or reset is low; TRK low (the samplers in hold) during reset;
//   - the DAC at the strobe and a quarter cycle after every clock edge: after decision k
//     (k = 1..8, D9..D2), bank b(8-k) of the higher side's v-bank discharges (DN) and the lower
//     side's g-bank charges (UP); after decision 9 (D1), C0 of the higher side alone; all DN/UP
//     at 0 while TRK is high and during reset; DN/UP and TRK change only on falling clock edges;
//   - dout at valid against the ten decisions seen, valid once a conversion, one cycle long;
//   - the code against the ideal code of the input from the model's nominal (ideal) weights,
//     code = floor(vd/LSB) + 512 with LSB = vref C_unit/(C_array + Cp): both full-scale ends,
//     over-range on both sides, mid-scale, and both sides (+-0.25 LSB) of every one of the 1023
//     code transitions, so 511/512, 255/256, 767/768 and the rest. The top-plate parasitic Cp
//     divides every step alike, so it only narrows the LSB (full scale 2 vref C_array/(C_array
//     + Cp)); the bench reads the weights and Cp from the model and fails unless the rest of
//     its nominal parameters are ideal too (binary weights, equal sides, a linear plate and
//     sampler, no offset, noise off);
//   - a reset in the middle of a conversion (after the fifth strobe, and after the tenth strobe
//     before valid): outputs held in reset, no valid for the cut conversion, and the first
//     conversion after every reset tracked and kept (doc/design.md, "Reset and the first
//     conversion"): it converts the input set during reset and leaves with valid.
// Prints "conversions = N" and, last, "failures = N"; a line per failed check on stderr (the
// first 1000 of them, then how many more were not printed).
`timescale 1ns/1ps

module logic_tb;

    localparam real T    = 1000.0 / 12.0;   // ns, 12 MHz
    localparam real VREF = 1.0;
    localparam real VCM  = VREF / 2;        // input common mode
    localparam real TOL  = 0.002;           // ns: the 1 ps rounding of the half period, twice
    localparam int  STDERR = 32'h8000_0002;

    // ---------------------------------------------------------------- design and model
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    real        vinp = VCM, vinn = VCM;
    logic       outp;
    logic       trk, clkc, pdnu, ndnu, valid;
    logic [7:0] pdn, pup, ndn, nup;
    logic [9:0] dout;

    sequencer dut (
        .clk, .rst_n, .comp(outp),
        .trk, .clkc, .pdn, .pdnu, .pup, .ndn, .ndnu, .nup, .dout, .valid
    );

    eucsar_model adc (
        .vinp, .vinn, .trk, .clkc,
        .pdn, .pdnu, .pup, .ndn, .ndnu, .nup,
        .outp
    );

    always #(T / 2) clk = ~clk;

    // ---------------------------------------------------------------- failures
    localparam int PRINTED = 1000;
    int failures = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= PRINTED)
            $fdisplay(STDERR, "logic_tb: FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // ---------------------------------------------------------------- what the checker saw
    logic       converting = 1'b0;   // TRK has fallen since the last reset or end of conversion
    logic       first_after_reset = 1'b0;
    int         strobes = 0;         // strobes since TRK fell
    int         decisions = 0;       // decisions taken since TRK fell
    logic [9:0] seen = '0;           // D9..D0 as taken on comp, at the falling edge after a strobe
    logic       complete = 1'b0;     // ten decisions taken and not yet claimed by a valid
    logic       valid_given = 1'b0;  // this conversion's valid has come
    real        t_negedge = -1.0, t_posedge = -1.0, t_strobe = -1.0;
    real        t_trk_rose = 0.0, t_released = 0.0, t_reset_fell = -1.0e9, t_valid_rose = 0.0;

    always @(posedge clk) t_posedge = $realtime;
    always @(negedge clk) t_negedge = $realtime;

    // The DAC state that decisions 1..n (d[9] first) call for, as {pdn, pdnu, pup, ndn, ndnu,
    // nup}: decision k sets bank b(8-k), P higher (1) discharges P's v-bank and charges N's
    // g-bank; decision 9 sets C0 of the higher side alone.
    function automatic logic [33:0] predicted(input int n, input logic [9:0] d);
        logic [7:0] p_dn, n_dn, p_up, n_up;
        logic       p_c0, n_c0;
        p_dn = '0; n_dn = '0; p_up = '0; n_up = '0; p_c0 = 1'b0; n_c0 = 1'b0;
        for (int k = 1; k <= 8; k++)
            if (k <= n) begin
                if (d[10 - k]) begin
                    p_dn[8 - k] = 1'b1;   // P higher: its v-bank group discharges
                    n_up[8 - k] = 1'b1;   // N lower: its g-bank group charges
                end else begin
                    n_dn[8 - k] = 1'b1;
                    p_up[8 - k] = 1'b1;
                end
            end
        if (n >= 9) begin
            p_c0 = d[1];
            n_c0 = ~d[1];
        end
        return {p_dn, p_c0, p_up, n_dn, n_c0, n_up};
    endfunction

    function automatic string dac_text(input logic [33:0] v);
        return $sformatf("pdn=%b pdnu=%b pup=%b ndn=%b ndnu=%b nup=%b",
                         v[33:26], v[25], v[24:17], v[16:9], v[8], v[7:0]);
    endfunction

    wire [33:0] dac = {pdn, pdnu, pup, ndn, ndnu, nup};

    task automatic check_dac(input string when);
        logic [33:0] want;
        want = (converting && rst_n) ? predicted(decisions, seen) : '0;
        if (dac !== want)
            fail($sformatf("%s, after %0d decisions (seen %b): DAC %s, expected %s", when,
                           decisions, seen, dac_text(dac), dac_text(want)));
    endtask

    // ---------------------------------------------------------------- reset
    always @(negedge rst_n) begin
        t_reset_fell = $realtime;
        converting = 1'b0;
        complete = 1'b0;
    end

    always @(posedge rst_n) begin
        t_released = $realtime;
        first_after_reset = 1'b1;
    end

    // ---------------------------------------------------------------- tracking
    always @(posedge trk) begin
        t_trk_rose = $realtime;
        if (rst_n !== 1'b1)
            fail("TRK rose during reset");
        else if (first_after_reset) begin
            if ($realtime - t_released > T + TOL)
                fail($sformatf("TRK rose %0.3f ns after release, not on the first falling edge",
                               $realtime - t_released));
        end else if (!converting)
            fail("TRK rose with no conversion under way");
        else if (strobes != 10 || decisions != 10)
            fail($sformatf("conversion ended after %0d strobes and %0d decisions, not 10",
                           strobes, decisions));
        converting = 1'b0;
    end

    // a reset in a tracking phase opens the switch: no conversion starts
    always @(negedge trk) if (rst_n !== 1'b0) begin
        real tracked;
        if (first_after_reset) begin
            tracked = $realtime - t_trk_rose;
            $display("first conversion after reset: tracked %0.3f ns from %0.3f ns after release",
                     tracked, t_trk_rose - t_released);
            // six half periods carry 2 ps of rounding, as much as TOL
            if (tracked < 2 * T - TOL || tracked > 3 * T + 2 * TOL)
                fail($sformatf("first conversion after reset tracked %0.3f ns, not two or three cycles",
                               tracked));
        end else begin
            tracked = $realtime - t_trk_rose;
            if (tracked < 2 * T - TOL || tracked > 2 * T + TOL)
                fail($sformatf("tracked %0.3f ns, not two cycles (%0.3f ns)", tracked, 2 * T));
        end
        first_after_reset = 1'b0;
        converting = 1'b1;
        strobes = 0;
        decisions = 0;
        seen = '0;
        complete = 1'b0;
        valid_given = 1'b0;
    end

    // ---------------------------------------------------------------- strobes and decisions
    always @(posedge clkc) begin
        t_strobe = $realtime;
        if (rst_n !== 1'b1)
            fail("strobe during reset");
        else if (trk !== 1'b0)
            fail("strobe while TRK is high");
        else if (!converting)
            fail("strobe outside a conversion");
        else begin
            strobes++;
            if (strobes > 10)
                fail($sformatf("strobe %0d in one conversion", strobes));
            if (decisions != strobes - 1)
                fail($sformatf("strobe %0d after %0d decisions", strobes, decisions));
            check_dac($sformatf("at strobe %0d", strobes));
        end
    end

    // comp is taken on the falling edge after a strobe, as the sequencer takes it
    always @(negedge clk)
        if (rst_n === 1'b1 && converting && strobes == decisions + 1) begin
            if ($realtime - t_strobe > T / 2 + TOL || $realtime - t_strobe < T / 2 - TOL)
                fail($sformatf("strobe %0d not on the rising edge before this falling edge", strobes));
            if (outp !== 1'b0 && outp !== 1'b1)
                fail($sformatf("decision %0d is %b", strobes, outp));
            decisions++;
            seen[10 - decisions] = outp;
            if (decisions == 10)
                complete = 1'b1;
        end

    // ---------------------------------------------------------------- settled state
    // a quarter cycle after every clock edge, once the edge's changes have settled
    always @(clk) begin
        real t_edge;
        t_edge = $realtime;
        #(T / 4);
        if (rst_n !== 1'b1 && rst_n !== 1'b0)
            ;  // before the first reset
        else if (rst_n === 1'b0) begin
            // held in reset from the first clock edge after it fell
            if (t_edge > t_reset_fell) begin
                if (trk !== 1'b0) fail($sformatf("TRK is %b in reset, not 0", trk));
                if (clkc !== 1'b0) fail($sformatf("CLKC is %b in reset, not 0", clkc));
                if (valid !== 1'b0) fail($sformatf("valid is %b in reset, not 0", valid));
                if (dac !== '0) fail($sformatf("DAC in reset: %s, expected all 0", dac_text(dac)));
            end
        end else begin
            if (trk !== 1'b0 && trk !== 1'b1) fail($sformatf("TRK is %b", trk));
            if (clkc !== 1'b0 && clkc !== 1'b1) fail($sformatf("CLKC is %b", clkc));
            if (valid !== 1'b0 && valid !== 1'b1) fail($sformatf("valid is %b", valid));
            if (trk === 1'b1 && dac !== '0)
                fail($sformatf("DAC while TRK is high: %s, expected all 0", dac_text(dac)));
            if (trk === 1'b0 && clk === 1'b1)
                check_dac("a quarter cycle after the rising clock edge");
            else if (trk === 1'b0)
                check_dac("a quarter cycle after the falling clock edge");
        end
    end

    // DN/UP and TRK move only on falling clock edges (or with reset)
    always @(dac)
        if (rst_n === 1'b1 && $realtime != t_negedge)
            fail($sformatf("DAC changed away from a falling clock edge: %s", dac_text(dac)));

    always @(trk)
        if (rst_n === 1'b1 && $realtime != t_negedge)
            fail($sformatf("TRK changed to %b away from a falling clock edge", trk));

    // ---------------------------------------------------------------- result
    always @(posedge valid) begin
        t_valid_rose = $realtime;
        if (rst_n !== 1'b1)
            fail("valid during reset");
        else if (!complete)
            fail($sformatf("valid after %0d decisions", decisions));
        else begin
            if (dout !== seen)
                fail($sformatf("dout %b, the decisions seen were %b", dout, seen));
            complete = 1'b0;
        end
        if (valid_given)
            fail("second valid in one conversion");
        valid_given = 1'b1;
    end

    always @(negedge valid)
        if (rst_n === 1'b1 && ($realtime - t_valid_rose > T + TOL || $realtime - t_valid_rose < T - TOL))
            fail($sformatf("valid high for %0.3f ns, not one cycle", $realtime - t_valid_rose));

    // ---------------------------------------------------------------- the model's LSB
    real lsb = VREF / 512.0;   // V: vref C_unit/(C_array + Cp), set from the model at start

    function automatic logic near(input real a, input real b);
        return (a - b <= 1e-9 * (a > 0 ? a : -a)) && (b - a <= 1e-9 * (a > 0 ? a : -a));
    endfunction

    task automatic model_is_ideal(input logic ok, input string what);
        if (!ok)
            fail($sformatf("the model's nominal %s is not ideal, so the expected codes would not hold", what));
    endtask

    // the model's nominal parameters, once its initial block has run
    task automatic read_model();
        real unit, array_p, array_n;
        unit = adc.c0_p;
        array_p = adc.c0_p + adc.cz_p;
        array_n = adc.c0_n + adc.cz_n;
        for (int b = 0; b < 8; b++) begin
            model_is_ideal(near(adc.cv_p[b], unit * (1 << b)), $sformatf("cv_p%0d", b));
            model_is_ideal(near(adc.cg_p[b], unit * (1 << b)), $sformatf("cg_p%0d", b));
            model_is_ideal(near(adc.cv_n[b], unit * (1 << b)), $sformatf("cv_n%0d", b));
            model_is_ideal(near(adc.cg_n[b], unit * (1 << b)), $sformatf("cg_n%0d", b));
            array_p += adc.cv_p[b] + adc.cg_p[b];
            array_n += adc.cv_n[b] + adc.cg_n[b];
        end
        model_is_ideal(unit > 0.0, "C0 (c0_p)");
        model_is_ideal(near(adc.c0_n, unit) && near(adc.cz_p, unit) && near(adc.cz_n, unit), "C0 and Z");
        model_is_ideal(near(adc.cp_amplify_n[1], adc.cp_amplify_p[1]), "Cp (cp1_amplify_p, _n)");
        model_is_ideal(adc.cp_amplify_p[2] == 0.0 && adc.cp_amplify_p[3] == 0.0
                       && adc.cp_amplify_n[2] == 0.0 && adc.cp_amplify_n[3] == 0.0, "plate polynomial");
        for (int k = 0; k <= 3; k++)
            model_is_ideal(adc.sampler_p[k] == (k == 1 ? 1.0 : 0.0)
                           && adc.sampler_n[k] == (k == 1 ? 1.0 : 0.0), $sformatf("sampler%0d", k));
        model_is_ideal(adc.comp_offset == 0.0 && !adc.noise_on, "comparator (offset, noise)");
        model_is_ideal(adc.vref == VREF && adc.vcm == VCM, "vref or vcm");
        lsb = adc.vref * unit / (array_p + adc.cp_amplify_p[1]);
        $display("lsb_uv = %0.4f", lsb * 1e6);
    endtask

    // ---------------------------------------------------------------- stimulus
    int conversions = 0;   // codes checked against the input

    function automatic int ideal_code(input real vd);
        real x;
        x = $floor(vd / lsb) + 512.0;
        if (x < 0.0) return 0;
        if (x > 1023.0) return 1023;
        return $rtoi(x);
    endfunction

    task automatic set_input(input real vd);
        vinp = VCM + vd / 2;
        vinn = VCM - vd / 2;
    endtask

    // wait for the next valid (checked a picosecond after each falling edge)
    task automatic wait_valid(input int cycles, output logic got);
        got = 1'b0;
        repeat (cycles) begin
            @(negedge clk);
            #0.001;
            if (valid === 1'b1) begin
                got = 1'b1;
                return;
            end
        end
    endtask

    // the input was set while TRK is high; the code that leaves with the next valid must be its own
    task automatic expect_code(input real vd, input string what, input int cycles);
        logic got;
        int   want;
        want = ideal_code(vd);
        wait_valid(cycles, got);
        if (!got)
            fail($sformatf("%s: no valid within %0d cycles", what, cycles));
        else begin
            conversions++;
            if (dout !== 10'(want))
                fail($sformatf("%s: vd = %0.6f V (%0.3f LSB) gave code %0d, expected %0d",
                               what, vd, vd / lsb, dout, want));
        end
    endtask

    // a conversion that begins with the input set now (while TRK is high)
    task automatic convert(input real vd, input string what);
        set_input(vd);
        expect_code(vd, what, 13);
    endtask

    // a conversion cut by a reset 0.3 cycle after strobe `after`, held for `held` cycles; the
    // first conversion after release converts vd_next
    task automatic cut_by_reset(input real vd, input int after, input real held, input real vd_next);
        logic got;
        set_input(vd);
        @(negedge trk);
        repeat (after) @(posedge clkc);
        #(0.3 * T);
        rst_n = 1'b0;
        set_input(vd_next);
        #(held * T);
        rst_n = 1'b1;
        // no valid for the cut conversion; the next one is the first after reset
        expect_code(vd_next, $sformatf("first conversion after a reset at strobe %0d", after), 20);
    endtask

    initial begin
        #0.001 read_model();
        // reset: starts high, falls, and is released (an edge for every asynchronous reset)
        #(0.3 * T) rst_n = 1'b0;
        set_input(0.3);
        #(2.9 * T) rst_n = 1'b1;
        expect_code(0.3, "first conversion after power-on reset", 20);

        // full-scale ends, over-range, mid-scale
        convert( 511.5 * lsb, "full scale, middle of the top code");
        convert(-511.5 * lsb, "full scale, middle of the bottom code");
        convert( 511.99 * lsb, "full scale, top edge");
        convert(-511.99 * lsb, "full scale, bottom edge");
        convert( 1.1 * VREF, "over-range, positive");
        convert(-1.1 * VREF, "over-range, negative");
        convert( 0.5 * lsb, "mid-scale, above");
        convert(-0.5 * lsb, "mid-scale, below");

        // both sides of every code transition: code c begins at vd = (c - 512) LSB
        for (int c = 1; c <= 1023; c++) begin
            convert((c - 512 - 0.25) * lsb, $sformatf("just below the %0d/%0d transition", c - 1, c));
            convert((c - 512 + 0.25) * lsb, $sformatf("just above the %0d/%0d transition", c - 1, c));
        end

        // resets in the middle of a conversion
        // released just before a rising edge (the shortest first tracking), then just after one
        cut_by_reset(0.25, 5, 2.65, -0.4);
        convert(0.6, "second conversion after a reset");
        cut_by_reset(-0.7, 10, 2.75, 0.45);
        convert(-0.05, "second conversion after a reset");

        if (conversions != 2 * 1023 + 13)
            fail($sformatf("%0d codes checked, expected %0d", conversions, 2 * 1023 + 13));
        if (failures > PRINTED)
            $fdisplay(STDERR, "logic_tb: %0d more failed checks not printed", failures - PRINTED);
        $display("conversions = %0d", conversions);
        $display("failures = %0d", failures);
        $finish;
    end

    // a hung bench prints no failures line, so its caller sees no figure
    initial begin
        #(2500.0 * 12 * T);
        $fdisplay(STDERR, "logic_tb: did not finish in time");
        $fatal(1, "logic_tb: time-out");
    end

endmodule
