import hashlib
import json
import os
import re
import sys

MODE = os.environ.get("MODEL_FAKE_MODE", "")  # garbled, missing, ends or fallback: the answer that goes wrong
SIZES = json.loads(open(os.environ["MODEL_FAKE_SIZES"]).read()) if os.environ.get("MODEL_FAKE_SIZES") else {}
RAILS = {0.0: 0.3e-3, 3.3: -0.2e-3}  # V of (OUTP-OUTN)/2 that each rail adds to the middle reading


def number(text):
    return int(hashlib.sha256(text.encode()).hexdigest()[:8], 16)


# The transistors' reading follows the whole netlist, and each drawn deviation its instance name alone.
deck = open(sys.argv[-1]).read()
netlist = re.search(r'^\.include "(.*)"$', deck.splitlines()[2])[1]
half = 1e-3 * (1 + number(open(netlist).read()) % 1000 / 1000)
READING = {"trim_seen": 0, "trim_diff": 2 * half, "trim_cm": 1.65, "trim_supply": 3.3, "trim_level": 0.0,
           "trim_nswitch": 0.0, "trim_pswitch": 0.0, "trim_ntail": 1.1e-4, "trim_ptail": 1.1e-4}


def deviation(name):
    vector, parameter = re.fullmatch(r"(.*)\[(\w+)\]", name).groups()
    spread = (number(name) % 2001 - 1000) * 1e-6
    if parameter == "delvto":
        return spread
    if parameter == "factuo":
        return 1 + spread
    if parameter in ("w", "l"):
        return SIZES[vector][parameter == "l"] * (1 + spread / 10)
    if parameter == "sw_mman":
        return 1.0
    if parameter.startswith("nsmm_"):
        return 1 + 1000 * spread
    # Anything of the operating point moves with the netlist, as a simulation's would.
    return 1e-4 * (1 + number(netlist + name) % 100 / 100)


plots = 0
sweep = None
rail = None
vector = None
for line in sys.stdin:
    command = line.strip()
    words = command.split()
    if not words:
        continue
    if words[0] == "quit":
        break
    if words[0] == "echo":
        print(command[5:].strip('"').replace("$curplot", f"op{plots}"), flush=True)
    elif words[0] == "op":
        if MODE == "ends":
            sys.exit(3)
        plots += 1
        if MODE == "fallback" and plots == 1:
            print("Note: Transient op started", flush=True)
        print("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", flush=True)
    elif words[0] == "dc" and words[1] == "vmid":
        start, stop, step = map(float, words[2:5])
        count = round((stop - start) / step) + 1
        sweep = [start + index * step for index in range(count)]
        rail = stop
    elif words[0] == "let" and words[1] == "model_vector":
        vector = command.split("=", 1)[1].strip()
    elif command == "print model_vector":
        for index, source in enumerate(sweep):
            share = index / (len(sweep) - 1)
            value = {"v(mid)": source, "(v(outp)+v(outn))/2": 1.65,
                     "(v(outp)-v(outn))/2": half + share * RAILS[rail]}[vector]
            print(f"{index}\t{source:.6e}\t{value:.10e}")
        sys.stdout.flush()
    elif words[0] == "print":
        for name in words[1:]:
            if name in READING:
                print(f"{name} = {READING[name]}")
            elif name.startswith("level_"):
                print(f"{name} = 1.0")
            elif "xsense_" in name:
                on = "switch_mpd" in name if rail == 0.0 else "switch_msp" in name
                print(f"{name} = {1.1e-4 if on or 'pairs' in name else 0.0}")
            elif name.startswith("@") and MODE == "missing":
                continue
            elif name.endswith("[delvto]") and MODE == "garbled":
                print(f"{name} = 1.0e-3x")
            else:
                print(f"{name} = {deviation(name):.10e}")
        sys.stdout.flush()
