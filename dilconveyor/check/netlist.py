"""Netlist reader, and the stand-in match of cells without devices."""

from dilconveyor.check.layout import CheckError


def parse_netlist(text):
    """Read the subcircuit name, its ports and its devices from a generated or extracted netlist.

    A device is returned as its terminals, model and parameters. Wiring capacitors and substrate
    resistors of an extracted netlist are passed over. Any other line raises CheckError.
    """
    name, ports, devices = None, None, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue

        # Read the subcircuit line
        if words[0].lower() == ".subckt":
            if name is not None:
                raise CheckError(f"the netlist has a second .subckt line: {line}")
            if len(words) < 2:
                raise CheckError(f"the .subckt line names no cell: {line}")
            name, ports = words[1], words[2:]
            continue
        if words[0].lower() == ".ends":
            continue

        # Pass over the wiring capacitors and substrate resistors of an extracted netlist
        if words[0].upper()[0] in "CR":
            continue

        # Read a device as terminals, model and parameters
        if not words[0].upper().startswith("X"):
            raise CheckError(f"unexpected netlist line: {line}")
        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if len(positional) < 2:
            raise CheckError(f"a device line without terminals and model: {line}")
        devices.append((tuple(positional[:-1]), positional[-1], parameters))
    if name is None:
        raise CheckError("the netlist has no .subckt line")
    return name, ports, devices


def match_device_free(generated, extracted):
    """Compare a cell without devices with its extraction; return the differences found.

    This stands in for signoff's lvs, which refuses a schematic without devices. Both netlists
    must name the same cell, list the same ports in the same order and hold no device.
    """
    differences = []
    generated_name, generated_ports, generated_devices = parse_netlist(generated)
    extracted_name, extracted_ports, extracted_devices = parse_netlist(extracted)

    # Compare the names and ports
    if generated_name != extracted_name:
        differences.append(f"the cell is {generated_name} in the generated netlist and "
                           f"{extracted_name} in the extracted one")
    if [port.upper() for port in generated_ports] != [port.upper() for port in extracted_ports]:
        differences.append(f"the ports are {' '.join(generated_ports) or 'none'} in the generated netlist and "
                           f"{' '.join(extracted_ports) or 'none'} in the extracted one")

    # Refuse any device on either side
    for side, devices in (("generated", generated_devices), ("extracted", extracted_devices)):
        if devices:
            count = f"{len(devices)} {'device' if len(devices) == 1 else 'devices'}"
            differences.append(f"the {side} netlist holds {count}, and a cell without devices holds none")
    return differences
