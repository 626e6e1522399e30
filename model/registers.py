"""Avert register map and SPI helpers"""

from dataclasses import dataclass

from cocotb.triggers import Timer

SCLK_HALF_PERIOD_NS = 10
FRAME_BITS = 24


@dataclass(frozen=True)
class Field:
    name: str
    address: int
    lsb: int
    width: int
    reset: int
    writable: bool
    meaning: str

    @property
    def mask(self):
        return ((1 << self.width) - 1) << self.lsb


FIELDS = (
    Field("start_locked", 0x00, 0, 1, 0, True, "enter Lock on the stored codes at enable, no restart (transistor runs)"),
    Field("stored_valid", 0x00, 1, 1, 0, True, "stored setpoint and codes are valid"),
    Field("calibrate", 0x00, 2, 1, 1, True, "run the gain calibration in Lock"),
    Field("dither", 0x00, 3, 1, 1, True, "drive dither_level with a pseudo-random level in Lock, which the decoder adds back in quarter codes"),
    Field("stored_setpoint", 0x01, 0, 16, 16384, True, "bridge setpoint, 32768 per unit bit mean"),
    Field("stored_fine", 0x02, 0, 9, 256, True, "fine code that goes with the setpoint"),
    Field("stored_bank", 0x02, 9, 6, 32, True, "bank code that goes with the setpoint"),
    Field("gain_p_mant", 0x03, 0, 5, 26, True, "P gain mantissa, fine codes per TDC code times 2^-shift"),
    Field("gain_p_shift", 0x03, 8, 4, 4, True, "P gain shift"),
    Field("gain_i_mant", 0x04, 0, 5, 18, True, "I gain mantissa"),
    Field("gain_i_shift", 0x04, 8, 4, 11, True, "I gain shift"),
    Field("fll_acquire_mant", 0x05, 0, 5, 16, True, "FLL gain mantissa in Acquire"),
    Field("fll_acquire_shift", 0x05, 8, 4, 5, True, "FLL gain shift in Acquire"),
    Field("fll_holdover_mant", 0x06, 0, 5, 16, True, "FLL gain mantissa in Holdover"),
    Field("fll_holdover_shift", 0x06, 8, 4, 7, True, "FLL gain shift in Holdover"),
    Field("p_limit", 0x07, 0, 8, 24, True, "P limit in fine codes, 0.05 % of frequency, used until the calibration sets its own"),
    Field("bank_step_fine", 0x08, 0, 9, 168, True, "bank step in fine codes, used until the calibration sets its own"),
    Field("bank_half_step", 0x09, 0, 16, 46, True, "half a bank step in bridge reading units"),
    Field("lock_offset", 0x0A, 0, 6, 10, True, "converter word at which the loop settles, two's complement codes, subtracted from every unsaturated word"),
    Field("mode", 0x10, 0, 3, 0, False, "0 Off, 1 Acquire, 2 Coarse, 3 Pull-in, 4 Lock, 5 Holdover"),
    Field("locked", 0x10, 3, 1, 0, False, "lock detector"),
    Field("cal_error", 0x10, 4, 1, 0, False, "measured gain outside 1446 to 23144, a quarter to four times the typical part's, written gains kept"),
    Field("calibrated", 0x10, 5, 1, 0, False, "the gains in use come from the calibration"),
    Field("learned_valid", 0x10, 6, 1, 0, False, "learned setpoint and codes are valid"),
    Field("learned_setpoint", 0x11, 0, 16, 0, False, "setpoint learned in Lock"),
    Field("learned_fine", 0x12, 0, 9, 0, False, "fine code held with the learned setpoint"),
    Field("learned_bank", 0x12, 9, 6, 0, False, "bank code held with the learned setpoint"),
    Field("measured_gain", 0x13, 0, 16, 0, False, "TDC gain times DCO gain, 4096 for 0.02 TDC codes per fine code and cycle, about 5786 on the typical part"),
    Field("used_p_mant", 0x14, 0, 5, 26, False, "P gain mantissa in use"),
    Field("used_p_shift", 0x14, 8, 4, 4, False, "P gain shift in use"),
    Field("used_i_mant", 0x15, 0, 5, 18, False, "I gain mantissa in use"),
    Field("used_i_shift", 0x15, 8, 4, 11, False, "I gain shift in use"),
    Field("used_p_limit", 0x16, 0, 8, 24, False, "P limit in fine codes in use"),
    Field("used_bank_step", 0x17, 0, 9, 168, False, "bank step in fine codes in use"),
)

BY_NAME = {field.name: field for field in FIELDS}


def field(name):
    if name not in BY_NAME:
        raise KeyError(f"no register field named {name}")
    return BY_NAME[name]


def reset_word(address):
    return sum(f.reset << f.lsb for f in FIELDS if f.address == address and f.writable)


def frame(read, address, data=0):
    """24-bit frame: read flag, 7-bit address, 16-bit data, sent MSB first"""
    if not 0 <= address < 128 or not 0 <= data < 1 << 16:
        raise ValueError(f"address {address} or data {data} out of range")
    return (int(read) << 23) | (address << 16) | data


async def transfer(dut, word):
    """Clock one frame through the SPI pins and return the 16 bits read on miso."""
    half = Timer(SCLK_HALF_PERIOD_NS, unit="ns")
    dut.sclk.value = 0
    dut.csb.value = 0
    received = 0
    for index in reversed(range(FRAME_BITS)):
        dut.mosi.value = (word >> index) & 1
        await half
        dut.sclk.value = 1
        if index < 16:
            received = (received << 1) | int(dut.miso.value)
        await half
        dut.sclk.value = 0
    await half
    dut.csb.value = 1
    dut.mosi.value = 0
    await half
    return received


async def write_word(dut, address, data):
    await transfer(dut, frame(False, address, data))


async def read_word(dut, address):
    return await transfer(dut, frame(True, address))


async def spi_write(dut, name, value):
    """Write one field with enable low, reading its word first so its neighbours keep their values."""
    target = field(name)
    if not target.writable:
        raise ValueError(f"{name} is read-only")
    if not 0 <= value < 1 << target.width:
        raise ValueError(f"{value} does not fit in the {target.width} bits of {name}")
    word = await read_word(dut, target.address)
    await write_word(dut, target.address, (word & ~target.mask) | (value << target.lsb))


async def spi_read(dut, name):
    target = field(name)
    word = await read_word(dut, target.address)
    return (word & target.mask) >> target.lsb

