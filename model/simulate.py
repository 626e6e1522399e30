"""Icarus runs of the logic under cocotb"""

import os
import pathlib
import pickle
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
LOGIC = ROOT / "logic"
TOP = "model_top"
PORT = re.compile(r"^\s*(input|output)\s+logic\s*(\[[^\]]+\])?\s*(\w+)\s*,?\s*$")
WRAPPER = """// Free-running clock and bit queue around avert_logic
`timescale 1fs/1fs
module model_top (
{ports},
    input  logic        free_run,
    input  logic [63:0] first_fs,
    input  logic [63:0] high_fs,
    input  logic [63:0] low_fs,
    input  logic [31:0] bits,
    input  logic        bits_load,
    output logic [31:0] free_cycles,
    output logic [5:0]  bits_used
);

    logic generated = 1'b0;
    logic queued = 1'b0;

    // Divided clock between the model's handovers
    initial free_cycles = '0;
    always @(posedge free_run) begin
        #(first_fs);
        while (free_run) begin
            generated = 1'b1;
            free_cycles = free_cycles + 1;
            #(high_fs);
            generated = 1'b0;
            #(low_fs);
        end
    end

    // Modulator bits, one per rising mod_clk
    initial bits_used = '0;
    always @(bits_load) bits_used = '0;
    always @(posedge mod_clk) begin
        if (free_run) begin
            queued <= bits[bits_used[4:0]];
            bits_used <= bits_used + 6'd1;
        end
    end

    avert_logic u_logic (
{connections}
    );

endmodule
"""


# Every module that avert_logic instantiates, leaves first
def sources():
    files = sorted(LOGIC.glob("*.sv"))
    return [path for path in files if path.stem not in ("avert_cosim",)]


# Ports of avert_logic as (direction, range, name)
def logic_ports():
    text = (LOGIC / "avert_logic.sv").read_text()
    header = text[text.index("module avert_logic"):]
    header = header[:header.index(");")]
    ports = []
    for line in header.splitlines():
        match = PORT.match(line.split("//")[0])
        if match:
            ports.append((match.group(1), match.group(2) or "", match.group(3)))
    names = {name for _, _, name in ports}
    if not {"clk_div", "mod_bit", "mod_clk", "bank", "fine", "dither_level"} <= names:
        raise RuntimeError("avert_logic lacks a port that the model drives or reads")
    return ports


# Wrapper with the same ports, clk_div and mod_bit switched to the free-running sources
def write_wrapper(folder):
    ports = logic_ports()
    declared = ",\n".join(f"    {direction:6} logic {width:7} {name}" for direction, width, name in ports)
    inner = {"clk_div": "free_run ? generated : clk_div", "mod_bit": "free_run ? queued : mod_bit"}
    connections = ",\n".join(f"        .{name:14} ({inner.get(name, name)})" for _, _, name in ports)
    path = pathlib.Path(folder) / "model_top.sv"
    path.write_text(WRAPPER.format(ports=declared, connections=connections))
    return path


def build(folder, always=True):
    from cocotb_tools.runner import get_runner

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = write_wrapper(folder) if always or not (folder / "model_top.sv").exists() else folder / "model_top.sv"
    runner = get_runner("icarus")
    runner.build(sources=sources() + [wrapper], hdl_toplevel=TOP, build_dir=folder / "model_build",
                 timescale=("1ns", "1fs"), build_args=["-g2012"], always=always)
    return runner


# Run a list of jobs in one simulator session and return their results
def run(folder, params, jobs, name="model", rebuild=True):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = build(folder, always=rebuild)
    session = folder / name
    session.mkdir(exist_ok=True)
    job_path = session / "jobs.pickle"
    result_path = session / "results.pickle"
    if result_path.exists():
        result_path.unlink()
    with open(job_path, "wb") as handle:
        pickle.dump({"params": params, "jobs": jobs}, handle)
    environment = {"AVERT_MODEL_JOBS": str(job_path), "AVERT_MODEL_RESULTS": str(result_path),
                   "PYTHONPATH": os.pathsep.join([str(ROOT)] + sys.path)}
    runner.test(test_module="model.session", hdl_toplevel=TOP, build_dir=folder / "model_build",
                test_dir=session, extra_env=environment, results_xml="results.xml",
                log_file=session / "sim.log")
    if not result_path.exists():
        raise RuntimeError(f"the simulation wrote no results, see {session / 'sim.log'}")
    with open(result_path, "rb") as handle:
        results = pickle.load(handle)
    return results
