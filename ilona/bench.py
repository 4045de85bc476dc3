import re
import subprocess
import sys

TROUBLE = re.compile(r"(?im)^.*(?:error|timestep too small|simulation\(s\) aborted).*$")


class BenchError(Exception):
    pass


def run_ngspice(deck_path):
    """Runs one deck in batch mode beside its log and returns the log's text."""
    log = deck_path.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck_path.name], stdout=handle, stderr=subprocess.STDOUT,
                              cwd=deck_path.parent)
    text = log.read_text(errors="replace")
    trouble = TROUBLE.findall(text)
    if done.returncode or trouble:
        raise BenchError(f"ngspice failed on {deck_path.name}: {(trouble or ['exit %d' % done.returncode])[0].strip()}")
    if "Transient op started" in text:
        print(f"# {deck_path.name}: the operating point came from ngspice's transient fallback", file=sys.stderr)
    return text


def run_deck(folder, name, text):
    """Writes folder/name.sp, runs it, and returns the deck's path."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    run_ngspice(path)
    return path


def recorded_control(*commands):
    """The .control block of a deck that writes its record with wrdata, one thread, named columns."""
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *commands, ".endc", ".end"]
