"""The synthetic cell's CACE parameters: only what scrim.runs.results needs to read a run folder
(each parameter's template and the variables of its .data line)."""


def _tool(template, variables):
    return {"ngspice": {"template": template, "format": "ascii", "suffix": ".data", "variables": variables}}


def parameters(spec):
    return {"amp": {"tool": _tool("tb_amp.sch", ["gain", "offset"]), "conditions": {}},
            "step": {"tool": _tool("tb_step.sch", ["ped"]), "conditions": {}},
            "mc": {"tool": _tool("tb_mc.sch", ["ped"]), "conditions": {}},
            "area": {"tool": "magic_area"}}


MC_PARAM = "mc"
