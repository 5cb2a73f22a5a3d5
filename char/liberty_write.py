def number(value):
    text = f"{value:.6g}"
    return "0" if text in ("-0", "0") else text


def numbers(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value, quoted=False):
        self.line(f'{name} : "{value}";' if quoted else f"{name} : {value};")

    def open(self, kind, argument=""):
        self.line(f"{kind} ({argument}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, kind, template, index_1, index_2, values):
        self.open(kind, template)
        self.line(f"index_1 ({numbers(index_1)});")
        if index_2 is not None:
            self.line(f"index_2 ({numbers(index_2)});")
        rows = [numbers(row) for row in values]
        self.line("values ( \\")
        for position, row in enumerate(rows):
            self.line("  " + row + (", \\" if position < len(rows) - 1 else " \\"))
        self.line(");")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def template_name(kind, library, loads, drive):
    return f"{kind}_{len(library['slews'])}x{len(loads)}_x{drive}"


def library_text(library):
    """Liberty text of one corner; library is the dictionary that char/characterise.py assembles."""
    corner = library["corner"]
    out = Writer()
    out.line(f"/* {library['generated']} */")
    out.open("library", library["name"])

    # UNITS AND THRESHOLDS
    out.attribute("comment", library["about"], quoted=True)
    out.attribute("delay_model", "table_lookup")
    out.attribute("time_unit", "1ns", quoted=True)
    out.attribute("voltage_unit", "1V", quoted=True)
    out.attribute("current_unit", "1uA", quoted=True)
    out.attribute("pulling_resistance_unit", "1kohm", quoted=True)
    out.attribute("leakage_power_unit", "1pW", quoted=True)
    out.line("capacitive_load_unit (1,pf);")
    for edge in ("rise", "fall"):
        out.attribute(f"input_threshold_pct_{edge}", number(100 * library["delay_share"]))
        out.attribute(f"output_threshold_pct_{edge}", number(100 * library["delay_share"]))
        out.attribute(f"slew_lower_threshold_pct_{edge}", number(100 * library["slew_low"]))
        out.attribute(f"slew_upper_threshold_pct_{edge}", number(100 * library["slew_high"]))
    out.attribute("slew_derate_from_library", 1)
    out.attribute("default_cell_leakage_power", 0)
    out.attribute("default_fanout_load", 1)
    out.attribute("default_inout_pin_cap", 0)
    out.attribute("default_input_pin_cap", 0)
    out.attribute("default_output_pin_cap", 0)

    # OPERATING CONDITIONS
    out.attribute("nom_process", 1)
    out.attribute("nom_temperature", number(corner["temp"]))
    out.attribute("nom_voltage", number(corner["vdd"]))
    out.open("operating_conditions", library["conditions"])
    out.attribute("process", 1)
    out.attribute("temperature", number(corner["temp"]))
    out.attribute("voltage", number(corner["vdd"]))
    out.close()
    out.attribute("default_operating_conditions", library["conditions"])

    # TEMPLATES
    waveform = library["waveform"]
    out.open("lu_table_template", "driver_waveform")
    out.attribute("variable_1", "input_net_transition")
    out.attribute("variable_2", "normalized_voltage")
    out.line(f"index_1 ({numbers(library['slews'])});")
    out.line(f"index_2 ({numbers(waveform['voltages'])});")
    out.close()
    out.table("normalized_driver_waveform", "driver_waveform", library["slews"], waveform["voltages"],
              waveform["times"])
    passive = f"passive_power_{len(library['slews'])}"
    out.open("power_lut_template", passive)
    out.attribute("variable_1", "input_transition_time")
    out.line(f"index_1 ({numbers(library['slews'])});")
    out.close()
    for drive, loads in library["loads"].items():
        for kind, name in (("lu_table_template", "delay"), ("power_lut_template", "power")):
            out.open(kind, template_name(name, library, loads, drive))
            out.attribute("variable_1", "input_net_transition" if name == "delay" else "input_transition_time")
            out.attribute("variable_2", "total_output_net_capacitance")
            out.line(f"index_1 ({numbers(library['slews'])});")
            out.line(f"index_2 ({numbers(loads)});")
            out.close()

    # CELLS
    for cell in library["cells"]:
        out.open("cell", cell["name"])
        out.attribute("area", number(cell["area"]))
        out.attribute("cell_leakage_power", number(cell["leakage"]))
        if cell.get("physical_only"):
            out.attribute("dont_touch", "true")
            out.attribute("dont_use", "true")
        for when, value in cell["leakage_states"]:
            out.open("leakage_power")
            out.attribute("value", number(value))
            out.attribute("when", when, quoted=True)
            out.close()
        for pin in cell["pins"]:
            out.open("pin", pin["name"])
            out.attribute("direction", pin["direction"])
            if pin["direction"] == "input":
                out.attribute("capacitance", number(pin["capacitance"]))
                out.attribute("rise_capacitance", number(pin["rise_capacitance"]))
                out.line(f"rise_capacitance_range ({number(pin['rise_range'][0])}, {number(pin['rise_range'][1])});")
                out.attribute("fall_capacitance", number(pin["fall_capacitance"]))
                out.line(f"fall_capacitance_range ({number(pin['fall_range'][0])}, {number(pin['fall_range'][1])});")
                out.attribute("max_transition", number(library["slews"][-1]))
                for row in pin.get("power", []):
                    out.open("internal_power")
                    if row["when"]:
                        out.attribute("when", row["when"], quoted=True)
                    for kind, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                        out.table(kind, passive, library["slews"], None, [row[edge]])
                    out.close()
            else:
                out.attribute("function", pin["function"], quoted=True)
                out.attribute("max_capacitance", number(pin["max_capacitance"]))
                for arc in pin["arcs"]:
                    out.open("timing")
                    out.attribute("related_pin", arc["related"], quoted=True)
                    out.attribute("timing_sense", arc["sense"])
                    out.attribute("timing_type", "combinational")
                    for kind in TABLES:
                        out.table(kind, template_name("delay", library, pin["loads"], cell["drive"]),
                                  library["slews"], pin["loads"], arc[kind])
                    out.close()
                for arc in pin["arcs"]:
                    out.open("internal_power")
                    out.attribute("related_pin", arc["related"], quoted=True)
                    for kind in ("rise_power", "fall_power"):
                        out.table(kind, template_name("power", library, pin["loads"], cell["drive"]),
                                  library["slews"], pin["loads"], arc[kind])
                    out.close()
            out.close()
        out.close()
    out.close()
    return out.text()
