from importlib import import_module

NAMES = ["inv_1", "tap_1", "conb_1", "xor2_1", "xnor2_1", "a21oi_1", "buf_2", "fill_1", "xor2_2", "xnor2_2",
         "xor3_1"]


def generator(short_name):
    if short_name not in NAMES:
        raise KeyError(f"no generator for cell {short_name}")
    return import_module(f"{__name__}.{short_name}")
