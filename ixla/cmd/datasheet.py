"""Write docs/datasheet.md from the measured results."""
from ixla.check import datasheet


def add_arguments(p):
    pass


def run(args):
    print(datasheet.write())
