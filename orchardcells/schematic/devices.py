import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import primitives
from ihp_hdl21.pdk_data import IhpMosHvParams, IhpResParams


def nmos(w: float, l: float, fingers: int = 1):
    return primitives.HV_NMOS(IhpMosHvParams(w=w * µ, l=l * µ, ng=fingers))


def pmos(w: float, l: float, fingers: int = 1):
    return primitives.HV_PMOS(IhpMosHvParams(w=w * µ, l=l * µ, ng=fingers))


def rppd(w: float, l: float):
    return primitives.RPPD(IhpResParams(w=w * µ, l=l * µ))


def add(module: h.Module, name: str, device, **connections):
    instance = device(**connections)
    module.add(instance, name=name)
    return instance
