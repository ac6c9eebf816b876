"""Trim benches run by signoff as commands"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from heila import measure, sim, trim
from heila.tester import NgspiceTester, power_up

TARGET_HZ = 10e3
BUTTERWORTH_5K_DB = -0.2633


def conditions():
    """Supply, temperature and input level of the row being judged."""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as exc:
        raise SystemExit(f"{exc.args[0]} is not set") from exc
    low = os.environ.get("SIGNOFF_VIN_LOW", "0") not in ("0", "")
    high = os.environ.get("SIGNOFF_VIN_HIGH", "0") not in ("0", "")
    if low and high:
        raise SystemExit("vin_low and vin_high cannot both be set")
    return vdd, temp, 0.3 if low else vdd - 0.3 if high else 0.6


def production_trim(tester):
    """The tester's sequence at 27 C and 1.2 V, giving the codes and the offset left at them.

    Codes reached are kept on failure, without an offset.
    """
    try:
        result = trim.trim(tester)
    except trim.TrimError as error:
        if error.os_code is None:
            raise
        print(f"trim failed: {error}")
        print("trim_failed = 1")
        return error.os_code, error.fc_code if error.fc_code is not None else trim.FC_MID, None
    print(f"trim: os={result.os_code} fc={result.fc_code} after {result.readings} readings")
    print(f"residue_mv = {result.offset_v * 1e3:.4f}")
    print(f"step_mv = {result.step_v * 1e3:.4f}")
    print("trim_failed = 0")
    return result.os_code, result.fc_code, result.offset_v


def die_tester(folder):
    """One die in one ngspice session, powered up at 27 C and 1.2 V for the trim."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (header and netlist):
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return NgspiceTester(header, netlist, folder / "die")


def correction_shift(tester, os_code):
    """How far the offset correction moves between the lowest and highest cutoff code."""
    correction = []
    for fc in (0, trim.FC_MAX):
        tester.set_codes(os_code, fc)
        trimmed = tester.offset()
        tester.set_codes(trim.OS_MID, fc)
        correction.append(trimmed - tester.offset())
    return abs(correction[1] - correction[0])


def offset_bench(folder):
    vdd, temp, _ = conditions()
    tester = die_tester(folder)
    try:
        os_code, fc_code, at_trim = production_trim(tester)
        print(f"os_code = {os_code}")
        print(f"fc_code = {fc_code}")
        tester.set_codes(os_code, fc_code)
        if at_trim is None:
            at_trim = tester.offset()

        # row conditions
        tester.move_to(temp=temp, vdd=vdd)
        at_row = tester.offset()
        print(f"trimmed_mv = {abs(at_row) * 1e3:.4f}")
        print(f"drift_mv = {abs(at_row - at_trim) * 1e3:.4f}")
        readings = {}
        for code in (trim.OS_MID, 0, trim.OS_MAX):
            tester.set_codes(code, trim.FC_MID)
            readings[code] = tester.offset()
    finally:
        tester.close()
    half_range = (readings[trim.OS_MAX] - readings[0]) / 2
    if half_range <= 0:
        print(f"dac_half_range_mv = {half_range * 1e3:.4f}")
        raise SystemExit("offset DAC range is not positive")
    print(f"raw_mv = {readings[trim.OS_MID] * 1e3:.4f}")
    print(f"dac_half_range_mv = {half_range * 1e3:.4f}")
    print(f"raw_fs_pct = {100 * readings[trim.OS_MID] / half_range:.3f}")


def cutoff_bench(folder):
    vdd, temp, level = conditions()
    tester = die_tester(folder)
    try:
        os_code, fc_code, _ = production_trim(tester)
        if level == 0.6:
            print(f"fc_shift_mv = {correction_shift(tester, os_code) * 1e3:.4f}")
        tester.set_codes(os_code, fc_code)
        tester.move_to(temp=temp, vdd=vdd, in_volts=level)
        freq, gain = tester.sweep(start=10.0, stop=10e6, per_decade=100)
    finally:
        tester.close()
    np.savetxt(folder / "response.dat", np.column_stack([freq, gain - gain[0]]),
               header="frequency_hz gain_db_relative_to_10hz")
    corner = measure.corner_frequency(freq, gain)
    print(f"os_code = {os_code}")
    print(f"fc_code = {fc_code}")
    print(f"f3db_khz = {corner / 1e3:.4f}")
    print(f"error_pct = {abs(corner / TARGET_HZ - 1) * 100:.3f}")
    shape = measure.gain_at(freq, gain, 5e3) - gain[0]
    print(f"gain_5k_db = {shape:.4f}")
    print(f"shape_5k_db = {abs(shape - BUTTERWORTH_5K_DB):.4f}")


def deck_bench(folder, deck, schematics=()):
    """A plain deck whose operating point starts from a power-up of the same die.

    Cells that signoff does not supply, such as the undrawn blocks beside a drawn core, come
    from their schematics.
    """
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (header and netlist):
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if schematics:
        netlist = folder / "cells.spice"
        folder.mkdir(parents=True, exist_ok=True)
        netlist.write_text(f".include {Path(os.environ['SIGNOFF_NETLIST']).resolve()}\n"
                           + sim.include_cells(*schematics))
    state = power_up(header, netlist, folder / "powerup", 0.6)
    title, _, body = Path(deck).read_text().partition("\n")
    text = (f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"
            + sim.state_lines(state.read_text()) + body)
    log = sim.run(text, folder, Path(deck).stem)
    if not sim.converged(log):
        raise sim.SimulationError("operating point did not converge from the power-up state")
    for name, value in sim.figures(log).items():
        print(f"{name} = {value:.6g}")


BENCHES = {"offset": offset_bench, "cutoff": cutoff_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES) + ["deck"])
    parser.add_argument("deck", nargs="?", help="with 'deck': the plain deck to run")
    parser.add_argument("--schematic", nargs="+", default=[], metavar="CELL",
                        help="with 'deck': cells to take from spice/ rather than from signoff")
    args = parser.parse_args(argv)
    name = Path(args.deck).stem if args.bench == "deck" and args.deck else args.bench
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/benches")) / name
    try:
        if args.bench == "deck":
            if not args.deck:
                raise SystemExit("deck needs the path of a deck")
            deck_bench(folder, args.deck, args.schematic)
        else:
            BENCHES[args.bench](folder)
    except (trim.TrimError, sim.SimulationError, measure.MeasureError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
