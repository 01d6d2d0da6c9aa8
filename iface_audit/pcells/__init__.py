# Project PCells

from .contacts import active_contacts, poly_contact
from .mos import sg13_hv_nmos, sg13_hv_pmos, sg13_lv_nmos, sg13_lv_pmos
from .taps import ntap1, ptap1
from .vias import via1, via2
