# ------------------------------------------------------------------
# standins.py: resistive stand-ins for the bandgap benches
# ------------------------------------------------------------------

from arolay import running


def running_taps():
    """(tap cell, lines): a 1 MOhm tap to vss on every net that the benches
    set, the OTAs' inner nets in one tap cell per OTA."""
    state = running.state()
    top = [net for net in state if "." not in net and net != "vref"]
    inner = sorted({net.split(".", 1)[1] for net in state if "." in net})
    otas = sorted({net.split(".", 1)[0] for net in state if "." in net})
    cell = ".subckt ota_taps vss\n" + "".join(f"r{net} {net} vss 1meg\n" for net in inner) + ".ends ota_taps\n"
    lines = "".join(f"r{net} {net} vss 1meg\n" for net in top) + "".join(f"{ota} vss ota_taps\n" for ota in otas)
    return cell, lines
