"""OpenROAD's check_antennas on a routed database, run as openroad -python flow/antenna.py.

senslice antenna sets SENSLICE_ODB, SENSLICE_REPORT and SENSLICE_PINS.
"""

import os

from openroad import Design, Tech

# the Tech must outlive the Design, or readDb crashes
tech = Tech()
design = Design(tech)
design.readDb(os.environ["SENSLICE_ODB"])

# every input pin of the block's cells with the antenna areas that its LEF gives
with open(os.environ["SENSLICE_PINS"], "w") as pins:
    for inst in design.getBlock().getInsts():
        for iterm in inst.getITerms():
            mterm = iterm.getMTerm()
            if mterm.getSigType() != "SIGNAL" or mterm.getIoType() != "INPUT" or iterm.getNet() is None:
                continue
            gate = 0.0
            if mterm.hasDefaultAntennaModel():
                gate = sum(area for area, _ in mterm.getDefaultAntennaModel().getGateArea())
            diffusion = sum(area for area, _ in mterm.getDiffArea())
            pins.write(f"{inst.getName()}/{mterm.getName()} {gate:.6f} {diffusion:.6f}\n")

print(design.evalTclString(f"check_antennas -verbose -report_file {os.environ['SENSLICE_REPORT']}"))
