"""Cell sizes against spec.yaml targets, through the unmet list: eel_buf's width in sites
against targets.eel_buf_sites_max (a miss is a row of UNMET.md with its value)."""
from ucharge import unmet
from ucharge.geometry import template as T
from ucharge.spec import SPEC


def test_eel_buf_sites_against_target(cells):
    eel = cells["eel_buf"]
    sites = T.sites(eel.width)
    limit = SPEC["targets"]["eel_buf_sites_max"]
    unmet.gate("eel_buf_sites_max", [unmet.Item("eel_buf", sites, "sites", sites <= limit,
                                                 f"{eel.width / 1000:.2f} x {eel.height / 1000:.2f} um")])
