"""The row template: every dimension of the bijou row, derived from the kit's rule values.

All lengths are integer nanometres, the database unit of the layouts. Only the two design
choices below are typed in; everything else comes from the kit's rule file and technology LEF.
"""

import math
from dataclasses import dataclass
from functools import cache

from bijou.kit import Kit, KitError

# design choices
TRACKS = 8             # Metal1 tracks per row
NMOS_SHARE = 0.35      # share of a gate column given to the NMOS
TAP_MARGIN_SITES = 1   # tap pitch kept this far inside the latch-up limit
TAP_SITES = 2


class TemplateError(Exception):
    """A template value breaks a kit rule or a limit derived from one."""


def nm(value_um):
    return int(round(value_um * 1000))


@dataclass(frozen=True)
class Box:
    x1: int
    y1: int
    x2: int
    y2: int

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1


class Template:
    """Row dimensions in nm. rail_width and tap_pitch_sites may be given to try other values."""

    def __init__(self, kit=None, rail_width=None, tap_pitch_sites=None):
        self.kit = kit or Kit()
        rule = lambda name: nm(self.kit.rule(name))
        self.rule = rule

        # grid and pitches
        self.grid = rule("grid")
        if self.grid <= 0:
            raise TemplateError("the kit's grid is not positive")
        self.track_pitch = nm(self.kit.pitch("Metal1", "HORIZONTAL"))
        self.site_width = nm(self.kit.pitch("Metal2", "VERTICAL"))
        self.height = TRACKS * self.track_pitch
        self.tracks = [k * self.track_pitch for k in range(TRACKS + 1)]

        # rails
        self.rail_width_max = rule("M1_e_w")
        self.rail_width = self.rail_width_max if rail_width is None else rail_width
        self.check_rail(self.rail_width)

        # vertical stack of a gate column
        self.activ_margin = self.up(rule("Gat_c") + rule("Gat_b") / 2)
        self.column = self.height - 2 * self.activ_margin - rule("NW_c") - rule("NW_d")
        self.wn_max = self.down(NMOS_SHARE * self.column)
        self.wp_max = self.column - self.wn_max
        self.nmos_bottom = self.activ_margin
        self.nmos_top = self.nmos_bottom + self.wn_max
        self.nwell_edge = self.nmos_top + rule("NW_d")
        self.pmos_bottom = self.nwell_edge + rule("NW_c")
        self.pmos_top = self.height - self.activ_margin
        self.well_overhang = self.up(max(rule("NW_c"), rule("pSD_c"), rule("pSD_i")) - self.activ_margin)

        # sides of a cell: pSD stops at the cell edge and the NWell runs past it, so that a PMOS
        # needs only its pSD enclosure to the side and NW.c is met by the NWell beyond
        self.pmos_side = max(rule("pSD_c"), self.up(rule("Act_b") / 2))
        self.well_side_overhang = rule("NW_c") - self.pmos_side
        self.nmos_side = self.up(rule("Act_b") / 2)

        # devices and contacts
        self.gate_length = rule("Gat_a")
        self.contact = rule("Cnt_a")
        self.contact_space = rule("Cnt_b")
        self.activ_enclosure = rule("Cnt_c")
        self.poly_enclosure = rule("Cnt_d")
        self.contact_to_gate = rule("Cnt_f")
        self.poly_contact_to_activ = rule("Cnt_e")
        self.metal_endcap = rule("M1_c1")
        self.metal_width = rule("M1_a")
        self.metal_space = rule("M1_b")
        self.poly_space = rule("Gat_b")
        self.poly_endcap = rule("Gat_c")
        self.poly_to_activ = rule("Gat_d")
        self.diffusion = self.contact_to_gate + self.contact + self.activ_enclosure
        self.contacted_width = self.contact + 2 * self.activ_enclosure

        # pins: a Via1 landing, with Metal1 endcaps across the pin and sides along it
        self.via = rule("V1_a")
        self.pin_width = self.via + 2 * rule("V1_c1")
        self.via_pad = self.via + 2 * rule("V1_c")
        self.site_centres = lambda sites: [self.site_width // 2 + k * self.site_width for k in range(sites)]

        # tap ties
        tap_width = TAP_SITES * self.site_width
        # The NWell tie stops below a pSD band along the tap's top edge, so that the pSD of every
        # cell runs unbroken along the shared rail of two flipped rows.
        self.tap_psd_bottom = self.height + self.well_overhang - 2 * rule("pSD_a")
        self.ntap = Box(rule("NW_e"), self.nwell_edge + rule("NW_e"),
                        tap_width - rule("NW_e"), self.tap_psd_bottom - rule("pSD_d1"))
        island = self.up(rule("pSD_b") / 2)
        self.ptap_psd = Box(island, island, tap_width - island, self.nwell_edge - rule("pSD_b"))
        inset = rule("pSD_c1")
        self.ptap = Box(self.ptap_psd.x1 + inset, self.ptap_psd.y1 + inset,
                        self.ptap_psd.x2 - inset, self.ptap_psd.y2 - inset)
        self.check_ties()

        # tap pitch from LU.a and LU.b, measured from the tie Activ
        # The farthest Activ lies midway between two tap columns, and above or below its tie by
        # the part of the device column that the tie does not span.
        def reach(limit, tie, bottom, top):
            rise = max(0, top - tie.y2, tie.y1 - bottom)
            return 2 * self.down(math.sqrt(limit * limit - rise * rise)) + tie.width

        self.tap_pitch_limit = min(reach(rule("LU_a"), self.ntap, self.pmos_bottom, self.pmos_top),
                                   reach(rule("LU_b"), self.ptap, self.nmos_bottom, self.nmos_top))
        reach = self.tap_pitch_limit
        self.tap_pitch_max_sites = reach // self.site_width
        self.tap_pitch_sites = self.tap_pitch_max_sites - TAP_MARGIN_SITES if tap_pitch_sites is None else tap_pitch_sites
        self.check_tap_pitch(self.tap_pitch_sites)

        # well break of the always-on column
        # Both neighbours' NWell runs past their sides, so the break must leave NW.b1 between the
        # two overhangs.
        self.wellbreak_min = rule("NW_b1") + 2 * self.well_side_overhang
        self.wellbreak_sites = -(-self.wellbreak_min // self.site_width)
        self.check_wellbreak(self.wellbreak_sites)

    # rounding to the kit's grid
    def up(self, value):
        return int(math.ceil(value / self.grid - 1e-9)) * self.grid

    def down(self, value):
        return int(math.floor(value / self.grid + 1e-9)) * self.grid

    # checks of values that may be given
    def check_grid(self, name, value):
        if value % self.grid:
            raise TemplateError(f"{name} of {value} nm is off the {self.grid} nm grid")

    def check_rail(self, width):
        self.check_grid("rail width", width)
        if width < self.rule("M1_a"):
            raise TemplateError(f"rail width {width} nm is under M1.a ({self.rule('M1_a')} nm)")
        if width > self.rail_width_max:
            raise TemplateError(f"rail width {width} nm is wider than {self.rail_width_max} nm, "
                                "where M1.e spacing would apply to the cells' own Metal1")
        if width // 2 + self.rule("M1_b") + self.rule("M1_a") // 2 > self.track_pitch:
            raise TemplateError(f"rail width {width} nm leaves no room for a wire on the first track")

    def check_tap_pitch(self, sites):
        if not isinstance(sites, int) or sites <= TAP_SITES:
            raise TemplateError(f"tap pitch of {sites} sites is not a whole number of sites past the tap")
        if sites * self.site_width > self.tap_pitch_limit:
            raise TemplateError(f"tap pitch of {sites} sites ({sites * self.site_width} nm) is beyond the "
                                f"latch-up limit of {self.tap_pitch_limit} nm from LU.a and LU.b")

    def check_wellbreak(self, sites):
        if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
            raise TemplateError(f"a well break of {sites!r} sites is not a whole number of sites")
        gap = sites * self.site_width - 2 * self.well_side_overhang
        if gap < self.rule("NW_b1"):
            raise TemplateError(f"a well break of {sites} sites leaves {gap} nm between the wells, "
                                f"under NW.b1 ({self.rule('NW_b1')} nm)")

    def check_ties(self):
        for name, box in (("ntap", self.ntap), ("ptap", self.ptap)):
            if box.width < self.rule("Act_a") or box.height < self.rule("Act_a"):
                raise TemplateError(f"{name} Activ {box} is under Act.a")
        if self.nwell_edge - self.ptap.y2 < self.rule("NW_f"):
            raise TemplateError("ptap Activ is closer to the NWell than NW.f")

    def check_column(self, wn, wp):
        for name, width, most in (("NMOS", wn, self.wn_max), ("PMOS", wp, self.wp_max)):
            if isinstance(width, bool) or not isinstance(width, int):
                raise TemplateError(f"{name} width {width!r} is not a whole number of nm")
            if width > most:
                raise TemplateError(f"{name} width {width} nm does not fit the column ({most} nm)")
            if width < self.contacted_width:
                raise TemplateError(f"{name} width {width} nm is under the {self.contacted_width} nm of Activ "
                                    "that holds a contact")
            self.check_grid(f"{name} width", width)

    def numbers(self):
        """The template's numbers in um, for the documents and tests."""
        names = ["grid", "track_pitch", "site_width", "height", "rail_width", "activ_margin", "column",
                 "wn_max", "wp_max", "nwell_edge", "pmos_bottom", "pmos_top", "well_overhang",
                 "pmos_side", "well_side_overhang", "nmos_side", "pin_width", "tap_pitch_limit", "tap_pitch_max_sites",
                 "tap_pitch_sites", "wellbreak_min", "wellbreak_sites"]
        return {name: getattr(self, name) for name in names}


@cache
def default():
    """The template of the installed kit, read when first used."""
    return Template()


__all__ = ["Box", "Template", "TemplateError", "KitError", "default", "nm", "TRACKS", "TAP_SITES"]
