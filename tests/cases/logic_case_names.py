"""A test module for the logic bench's case list: two cocotb cases, a helper and a plain function"""
import cocotb


@cocotb.test()
async def first(dut):
    pass


async def helper(dut):
    pass


@cocotb.test
async def second(dut):
    await helper(dut)


def third():
    pass
