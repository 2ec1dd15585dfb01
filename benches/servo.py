# ------------------------------------------------------------------------------
# servo.py   the servo bench: break at MPS's gate, then servo.sp
# ------------------------------------------------------------------------------
# A command bench of signoff/trabim.toml, run once a corner. The servo's loop
# closes inside trabim_bias at net vs (OTA output, CCS, MPS's gate), which
# no deck can reach in series. This script copies $SIGNOFF_NETLIST with one
# token changed, MPS's gate from vs to vsg, and runs benches/servo.sp on it,
# whose 0 V source vlb joins vsg to vs: in DC and transient the bias is the
# cell's own. It prints the deck's figures and fails when ngspice does, when
# a line says Error, or when a figure is missing.
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
DIR = os.environ.get("SIGNOFF_DIR", ".")
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
FIGURES = ("servo_t_dc_db", "servo_ugf_hz", "servo_pm_deg", "servo_clamp_lifted")


def fail(reason):
    sys.exit(f"servo: {reason}")


def broken_netlist():
    """The corner's netlist with MPS's gate on vsg; exactly one MPS in the bias."""
    text = open(NETLIST).read()
    bias = re.search(r"(?ms)^\.subckt\s+trabim_bias\b.*?^\.ends\b", text)
    if not bias:
        fail(f"no subckt trabim_bias in {NETLIST}")
    body = bias.group(0)
    mps = re.compile(r"(?mi)^(xmps\s+\S+\s+)vs(\s)")
    if len(mps.findall(body)) != 1:
        fail("trabim_bias has no single line 'xmps D vs ...' to break")
    body = mps.sub(r"\1vsg\2", body)
    path = os.path.join(DIR, "servo_cells.spice")
    open(path, "w").write(text[:bias.start()] + body + text[bias.end():])
    return path


def top():
    """The top cell without its includes: the netlist brings the cells."""
    return "".join(line for line in open("cells/trabim.spice")
                   if not line.lower().startswith(".include"))


def main():
    if not (HEADER and NETLIST):
        fail("needs SIGNOFF_HEADER and SIGNOFF_NETLIST (run by signoff)")
    cells = broken_netlist()
    text = open("benches/servo.sp").read()
    inc = re.compile(r"(?m)^\.include \.\./cells/trabim\.spice\n")
    if len(inc.findall(text)) != 1:
        fail("servo.sp must include ../cells/trabim.spice once")
    text = inc.sub(lambda m: f".include {HEADER}\n.include {cells}\n{top()}", text)
    # the header sets vdd
    text, n = re.subn(r"(?m)^\.param\s+vdd=\S+[ \t]*\n", "", text)
    if n != 1:
        fail("servo.sp must set .param vdd= once, on its own line")
    deck = os.path.join(DIR, "servo_run.sp")
    open(deck, "w").write(text)
    run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=DIR)
    log = run.stdout + run.stderr
    open(os.path.join(DIR, "servo_run.log"), "w").write(log)
    if run.returncode != 0 or re.search(r"(?mi)^\s*error|failed!|solution failed|point failed|timestep too small", log):
        fail(f"ngspice failed; see {DIR}/servo_run.log")
    for line in run.stdout.splitlines():
        if re.match(r"^(servo|itail_op|iref_op|icl_op|vs_op|vds_)\w*\s+=\s+\S", line):
            print(re.sub(r"\s+=\s+", " = ", line.split(" at=")[0].strip()))
        elif line.startswith("servo ") or line.startswith("servo figures"):
            print(line)
    found = dict(re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)", run.stdout))
    missing = [f for f in FIGURES if f not in found]
    if missing:
        fail(f"no figure {', '.join(missing)}; see {DIR}/servo_run.log")


main()
