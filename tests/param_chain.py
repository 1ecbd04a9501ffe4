"""Helpers for the tests of the generated stimuli that choose a value by the run's supply."""

import re

# the X images' plan: an aggressor's 0-read, the victim's 1-read, a 0-read of the victim
PLAN = """.param reads=3
.param row1=8 col1=1 bit1=0
.param row2=40 col2=3 bit2=1
.param row3=0 col3=3 bit3=0
.param victim_segment=2
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def pick(text, name, vdd):
    """The value that a .param chain of the generated file gives at one supply."""
    chain = re.search(rf"^\.param {name}={{(.*)}}$", text, re.M)[1]
    while True:
        test = re.fullmatch(r"abs\(vdd - (\S+)\) < (\S+) \? (\S+) : (.*)", chain)
        if not test:
            return float(chain)
        if abs(vdd - float(test[1])) < float(test[2]):
            return float(test[3])
        chain = test[4]
