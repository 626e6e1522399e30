"""SPI helpers of the register map, run on the logic under cocotb and Icarus"""

import os
import pathlib

from cocotb_tools.runner import get_runner

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent


def logic_sources():
    text = (ROOT / "logic" / "Makefile").read_text()
    names = text.split("MODULES  :=")[1].split("SOURCES")[0].replace("\\", " ").split()
    return [ROOT / "logic" / f"{name}.sv" for name in names]


def test_spi_helpers_on_the_logic():
    build = ROOT / "build" / "logic" / "spi_helpers"
    runner = get_runner("icarus")
    print("building the logic for cocotb", flush=True)
    runner.build(sources=logic_sources(), hdl_toplevel="avert_logic", build_dir=build, build_args=["-g2012"],
                 always=True, timescale=("1ns", "1ps"))
    path = os.pathsep.join([str(ROOT), str(HERE), os.environ.get("PYTHONPATH", "")])
    results = runner.test(hdl_toplevel="avert_logic", test_module="spi_cocotb", build_dir=build, test_dir=build,
                          extra_env={"PYTHONPATH": path})
    text = pathlib.Path(results).read_text()
    print(text[-400:])
    assert text.count("<testcase") == 2
    assert "<failure" not in text and "<error" not in text
