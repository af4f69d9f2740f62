"""Class-E load network, first cut: Raab's ideal values (Q_L to infinity, infinite feed)."""

import math
from dataclasses import dataclass, asdict

# Raab, ideal class-E at 50 % duty
K_LOAD = 0.576801  # R_E = K (Vdd - Vk)^2 / P
K_SHUNT = 0.183650  # omega C R_E
K_EXCESS = 1.152495  # X / R_E of the load's excess reactance
K_VPEAK = 3.562  # peak drain voltage over (Vdd - Vk)
K_IPEAK = 2.862  # peak switch current over Idc
K_RON_LOSS = 1.365  # switch conduction loss over Pout, per Ron / R_E


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class LoadNetwork:
    f0_hz: float
    vdd_v: float
    knee_v: float
    pout_w: float
    q_loaded: float
    r_e_ohm: float
    idc_a: float
    c_shunt_f: float
    l0_h: float
    c0_f: float
    vds_peak_v: float
    isw_peak_a: float

    def as_dict(self):
        return asdict(self)


def dbm_to_w(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def load_network(vdd_v, knee_v, pout_w, f0_hz, q_loaded) -> LoadNetwork:
    if not vdd_v > 0:
        raise SizingError(f"supply {vdd_v} V must be positive")
    if not 0 <= knee_v < vdd_v:
        raise SizingError(f"knee voltage {knee_v} V must lie between 0 and the supply {vdd_v} V")
    if not pout_w > 0:
        raise SizingError(f"output power {pout_w} W must be positive")
    if not f0_hz > 0:
        raise SizingError(f"f0 {f0_hz} Hz must be positive")
    if not q_loaded > K_EXCESS:
        raise SizingError(f"Q_L {q_loaded} must exceed {K_EXCESS}, or L0 cannot hold the excess reactance")

    swing = vdd_v - knee_v
    omega = 2 * math.pi * f0_hz
    r_e = K_LOAD * swing**2 / pout_w
    idc = pout_w / swing
    l0 = q_loaded * r_e / omega
    c0 = 1 / (omega * r_e * (q_loaded - K_EXCESS))
    return LoadNetwork(
        f0_hz=f0_hz, vdd_v=vdd_v, knee_v=knee_v, pout_w=pout_w, q_loaded=q_loaded,
        r_e_ohm=r_e, idc_a=idc, c_shunt_f=K_SHUNT / (omega * r_e), l0_h=l0, c0_f=c0,
        vds_peak_v=knee_v + K_VPEAK * swing, isw_peak_a=K_IPEAK * idc,
    )


def switch_width_um(network: LoadNetwork, ron_w_ohm_um, ron_ratio):
    """Width that puts the on-resistance at ron_ratio * R_E."""
    if not ron_w_ohm_um > 0:
        raise SizingError(f"Ron*W {ron_w_ohm_um} ohm*um must be positive")
    if not 0 < ron_ratio < 1:
        raise SizingError(f"Ron/R_E ratio {ron_ratio} must lie between 0 and 1")
    return ron_w_ohm_um / (ron_ratio * network.r_e_ohm)


def ron_loss_fraction(ron_ohm, r_e_ohm):
    return K_RON_LOSS * ron_ohm / r_e_ohm
