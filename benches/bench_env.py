import os
import re
from pathlib import Path


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def subckt_ports(path, cell):
    """The ports of `cell` in a netlist file, continuation lines joined and parameters left out."""
    if not Path(path).is_file():
        raise BenchError(f"no netlist {path} for {cell}")
    lines = re.sub(r"\n\+", " ", Path(path).read_text()).splitlines()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise BenchError(f"{path} has no .subckt {cell}")
