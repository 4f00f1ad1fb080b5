import os
import re
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic  # noqa: E402

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog not installed")

# An ideal stand-in for the model: top plates sampled when TRK falls, unit steps of vref/512,
# with the nominal parameters the bench reads from the model (no top-plate parasitic here).
IDEAL_MODEL = """
`timescale 1ns / 1ps
module eucsar_model (
    input  real        vinp, vinn,
    input  logic       trk, clkc,
    input  logic [7:0] pdn, input logic pdnu, input logic [7:0] pup,
    input  logic [7:0] ndn, input logic ndnu, input logic [7:0] nup,
    output logic       outp
);
    real vref = 1.0, vcm = 0.5, comp_offset = OFFSET;
    bit  noise_on = 0;
    real c0_p = 1.0, c0_n = 1.0, cz_p = 1.0, cz_n = 1.0;
    real cv_p [0:7], cg_p [0:7], cv_n [0:7], cg_n [0:7];
    real cp_amplify_p [1:3], cp_amplify_n [1:3], sampler_p [0:3], sampler_n [0:3];
    initial begin
        for (int b = 0; b < 8; b++) begin
            cv_p[b] = 1 << b; cg_p[b] = 1 << b; cv_n[b] = 1 << b; cg_n[b] = 1 << b;
        end
        cp_amplify_p = '{0.0, 0.0, 0.0}; cp_amplify_n = '{0.0, 0.0, 0.0};
        sampler_p = '{0.0, 1.0, 0.0, 0.0}; sampler_n = '{0.0, 1.0, 0.0, 0.0};
    end
    real sp, sn;
    always @(negedge trk) begin sp = vinp; sn = vinn; end
    always @(posedge clkc)
        outp <= sp + (real'(pup) - real'(pdn) - real'(pdnu)) / 512.0
              > sn + (real'(nup) - real'(ndn) - real'(ndnu)) / 512.0 + comp_offset;
endmodule
"""

# a sequencer whose outputs are known except dout[3] (X) and nup (undriven, 8 bits Z)
PARTLY_UNKNOWN = """
module sequencer (
    input logic clk, rst_n, comp,
    output logic trk, clkc, output logic [7:0] pdn, output logic pdnu, output logic [7:0] pup,
    output logic [7:0] ndn, output logic ndnu, output logic [7:0] nup,
    output logic [9:0] dout, output logic valid
);
    assign {trk, clkc, pdn, pdnu, pup, ndn, ndnu, valid} = '0;
    assign dout = {6'd0, 1'bx, 3'd0};
endmodule
"""


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as f:
        f.write(text)
    return path


# ---- reading the output

def test_count_known_answer():
    out = "conversions = 2059\nfailures = 3\nbenches/logic_tb.sv:1: $finish called at 5 (1ps)\n"
    assert logic.count(out, "failures") == 3
    assert logic.count(out, "conversions") == 2059
    assert logic.count("reset_unknowns = 0\n", "reset_unknowns") == 0


@pytest.mark.parametrize("out", [
    "",                                   # a run that printed nothing
    "conversions = 12\n",                 # cut short before its last line
    "failures = \n",                      # garbled
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 0 of 3\n",
    "failures = 0\nfailures = 4\n",       # two answers
    "reset_failures = 0\n",               # another name
])
def test_count_without_a_clean_figure_fails(out):
    with pytest.raises(logic.BenchError):
        logic.count(out, "failures")


@needs_icarus
def test_compile_error_is_no_figure(tmp_path):
    broken = write(tmp_path, "broken.sv", "module logic_tb; initial $display(\"failures = 0\") endmodule\n")
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.figures(str(tmp_path), runs={"bench": ([broken], "logic_tb", "failures")})


@needs_icarus
def test_fatal_run_is_no_figure(tmp_path):
    fatal = write(tmp_path, "fatal.sv",
                  "module logic_tb; initial begin $display(\"failures = 0\"); $fatal(1, \"stop\"); end endmodule\n")
    with pytest.raises(logic.BenchError, match="vvp failed"):
        logic.figures(str(tmp_path), runs={"bench": ([fatal], "logic_tb", "failures")})


@needs_icarus
def test_run_without_its_count_is_no_figure(tmp_path):
    silent = write(tmp_path, "silent.sv", "module logic_tb; initial $display(\"conversions = 1\"); endmodule\n")
    with pytest.raises(logic.BenchError):
        logic.figures(str(tmp_path), runs={"bench": ([silent], "logic_tb", "failures")})


# ---- the reset test counts unknown output bits

@needs_icarus
def test_reset_counts_each_unknown_bit(tmp_path):
    stub = write(tmp_path, "sequencer.sv", PARTLY_UNKNOWN)
    runs = {"reset": (["benches/logic_reset.sv", stub], "logic_reset", "reset_unknowns")}
    found, messages = logic.figures(str(tmp_path), runs=runs)
    assert found == {"reset_unknowns": 9}
    named = sorted(re.match(r"logic_reset: (\S+) is", m).group(1) for m in messages)
    assert named == sorted(["dout[3]"] + [f"nup[{i}]" for i in range(8)])


@needs_icarus
def test_reset_of_the_sequencer_leaves_nothing_unknown(tmp_path):
    found, messages = logic.figures(str(tmp_path), runs={"reset": logic.RUNS["reset"]})
    assert found == {"reset_unknowns": 0} and messages == []


# ---- the checker, on the sequencer with an ideal stand-in for the model

def bench_runs(folder, sequencer="rtl/sequencer.sv", offset="0.0"):
    model = write(folder, "ideal_model.sv", IDEAL_MODEL.replace("OFFSET", offset))
    return {"bench": (["benches/logic_tb.sv", sequencer, "rtl/clock_gate.sv", model], "logic_tb", "failures")}


@needs_icarus
def test_checker_passes_the_sequencer(tmp_path):
    found, messages = logic.figures(str(tmp_path), runs=bench_runs(str(tmp_path)))
    assert found == {"failures": 0, "conversions": 2059} and messages == []


@needs_icarus
def test_checker_counts_a_third_tracking_cycle(tmp_path):
    # thirteen cycles a conversion: every tracking phase but the three after a reset (the
    # power-on one and two in the middle of conversions) is one cycle too long
    text = open(os.path.join(ROOT, "rtl", "sequencer.sv")).read()
    # TRK held one falling edge longer, by valid delayed a cycle
    held = ("    logic held;\n\n"
            "    always_ff @(negedge track_clk or negedge rst_n)\n"
            "        if (!rst_n) held <= 1'b0;\n"
            "        else held <= valid;\n\n"
            "    // tracking switch")
    longer = text.replace("trk <= written[9] | valid | idle;", "trk <= written[9] | valid | idle | held;")
    longer = longer.replace("    // tracking switch", held)
    assert longer.count("held <= valid;") == 1 and "| idle | held;" in longer
    sequencer = write(str(tmp_path), "sequencer.sv", longer)
    found, messages = logic.figures(str(tmp_path), runs=bench_runs(str(tmp_path), sequencer))
    assert found == {"failures": 2058, "conversions": 2059}
    assert len(messages) == 1000 + 1
    assert all("tracked 250.0" in m for m in messages[:-1])
    assert messages[-1] == "logic_tb: 1058 more failed checks not printed"


@needs_icarus
def test_checker_wants_an_ideal_model(tmp_path):
    # an offset of 1 pV moves no code, but the expected codes assume none: one failed check
    found, messages = logic.figures(str(tmp_path), runs=bench_runs(str(tmp_path), offset="1e-12"))
    assert found == {"failures": 1, "conversions": 2059}
    assert len(messages) == 1 and "comparator (offset, noise)" in messages[0]


@needs_icarus
def test_checker_counts_tracking_through_reset(tmp_path):
    # a sequencer whose reset sets TRK: the samplers track through every reset, and each of
    # the three first conversions tracks from the reset rather than from the first falling edge
    text = open(os.path.join(ROOT, "rtl", "sequencer.sv")).read()
    tracking = text.replace("            trk <= 1'b0;", "            trk <= 1'b1;")
    assert tracking.count("trk <= 1'b1;") == 1
    sequencer = write(str(tmp_path), "sequencer.sv", tracking)
    found, messages = logic.figures(str(tmp_path), runs=bench_runs(str(tmp_path), sequencer))
    assert found == {"failures": 21, "conversions": 2059}
    assert sum("TRK rose during reset" in m for m in messages) == 3
    assert sum("TRK is 1 in reset, not 0" in m for m in messages) == 15
    assert sum("not two or three cycles" in m for m in messages) == 3
