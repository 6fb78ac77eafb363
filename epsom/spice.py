from epsom.netlist import KIT_PREFIX


def to_ngspice(subcircuit):
    """The subcircuit with the kit's model names, as ngspice reads it with libs.tech/combined."""
    lines = [f".subckt {subcircuit.name} {' '.join(subcircuit.ports)}"]
    for device in subcircuit.devices:
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{KIT_PREFIX}{device.model} w={device.width / 1000:g} l={device.length / 1000:g}")
    lines.append(f".ends {subcircuit.name}")
    return "\n".join(lines) + "\n"
