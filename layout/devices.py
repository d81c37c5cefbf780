"""The kit's MOS PCells, through ihp-gdsfactory."""

import warnings

with warnings.catch_warnings():
    warnings.simplefilter("ignore")
    from ihp import PDK
    from ihp.cells import nmos, nmos_hv, pmos, pmos_hv

PDK.activate()

# Activ length of a one-finger device: 0.34 um source, the gate, 0.34 um drain
SD_LENGTH = 0.34
# contact column of a one-finger device, from the Activ edge
SD_CONTACT = (0.07, 0.23)


def lv_nmos(width, length=0.13, fingers=1):
    return nmos(width=width, length=length, nf=fingers)


def lv_pmos(width, length=0.13, fingers=1):
    return pmos(width=width, length=length, nf=fingers)


def hv_nmos(width, length=0.45, fingers=1):
    return nmos_hv(width=width, length=length, nf=fingers)


def hv_pmos(width, length=0.45, fingers=1):
    return pmos_hv(width=width, length=length, nf=fingers)


def activ_length(length):
    return 2 * SD_LENGTH + length
