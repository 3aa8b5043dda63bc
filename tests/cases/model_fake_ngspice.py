import os
import re
import sys

MODE = os.environ.get("MODEL_FAKE_MODE", "")  # garbled, missing or ends: the answer that goes wrong
READING = {"trim_seen": 0, "trim_diff": 0.001, "trim_cm": 1.65, "trim_supply": 3.3, "trim_level": 0.0,
           "trim_nswitch": 0.0, "trim_pswitch": 0.0, "trim_ntail": 1.1e-4, "trim_ptail": 1.1e-4}
plots = 0

for line in sys.stdin:
    command = line.strip()
    words = command.split()
    if not words:
        continue
    if words[0] == "quit":
        break
    if words[0] == "echo":
        text = command[5:].strip('"').replace("$curplot", f"op{plots}")
        print(text, flush=True)
    elif words[0] == "op":
        if MODE == "ends":
            sys.exit(3)
        plots += 1
        print("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", flush=True)
    elif words[0] == "print":
        for name in words[1:]:
            if name in READING:
                print(f"{name} = {READING[name]}")
            elif name.startswith("level_"):
                print(f"{name} = 1.0")
            elif name.startswith("@") and MODE == "missing":
                continue
            elif re.search(r"\[delvto\]$", name) and MODE == "garbled":
                print(f"{name} = 1.0e-3x")
            else:
                print(f"{name} = 1.0e-3")
        sys.stdout.flush()
