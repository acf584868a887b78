"""A test module with no cocotb case"""


async def helper(dut):
    pass
