"""SPI helpers against the register file, under cocotb"""

import cocotb
from cocotb.triggers import Timer

from model import registers


async def power_on(dut):
    dut.enable.value = 0
    dut.csb.value = 1
    dut.sclk.value = 0
    dut.mosi.value = 0
    dut.resetb.value = 0
    await Timer(100, unit="ns")
    dut.resetb.value = 1
    await Timer(100, unit="ns")


@cocotb.test()
async def fields_written_and_read_back(dut):
    await power_on(dut)
    dut._log.info("reading the reset values")
    assert await registers.spi_read(dut, "stored_bank") == 32
    assert await registers.spi_read(dut, "p_limit") == registers.field("p_limit").reset
    dut._log.info("writing two fields that share a word")
    await registers.spi_write(dut, "stored_bank", 45)
    await registers.spi_write(dut, "stored_fine", 300)
    assert await registers.spi_read(dut, "stored_bank") == 45
    assert await registers.spi_read(dut, "stored_fine") == 300
    assert int(dut.bank.value) == 45 and int(dut.fine.value) == 300
    await registers.spi_write(dut, "gain_p_shift", 5)
    assert await registers.spi_read(dut, "gain_p_mant") == 26
    assert await registers.spi_read(dut, "gain_p_shift") == 5
    assert await registers.spi_read(dut, "mode") == 0


@cocotb.test()
async def write_ignored_with_enable_high(dut):
    await power_on(dut)
    await registers.spi_write(dut, "stored_setpoint", 12345)
    dut.enable.value = 1
    await registers.spi_write(dut, "stored_setpoint", 54321)
    dut.enable.value = 0
    assert await registers.spi_read(dut, "stored_setpoint") == 12345
