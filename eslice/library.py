"""The library's cells: ports in the schematic's order and each output's function."""

from dataclasses import dataclass


@dataclass(frozen=True)
class CellDefinition:
    name: str
    inputs: tuple
    outputs: dict          # output port: Verilog expression of the inputs
    about: str


CELLS = {
    "es_xor2m_1": CellDefinition("es_xor2m_1", ("A", "B"), {"X": "A ^ B"},
                                 "modified GDI XOR"),
    "es_and2m_1": CellDefinition("es_and2m_1", ("A", "B"), {"X": "A & B"},
                                 "modified GDI AND"),
    "es_muxg2_1": CellDefinition("es_muxg2_1", ("A0", "A1", "S"), {"Y": "!(S ? A1 : A0)"},
                                 "GDI mux with output inverter"),
    "es_fah10r_1": CellDefinition("es_fah10r_1", ("A", "B", "CI"),
                                  {"CO": "(A & B) | (CI & (A ^ B))", "S": "A ^ B ^ CI"},
                                  "10-transistor hybrid full adder with restoring inverters"),
}

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


def ports(cell):
    """Ports in the order of the kit's cells: inputs, supplies, outputs."""
    definition = CELLS[cell]
    return definition.inputs + SUPPLIES + tuple(definition.outputs)
