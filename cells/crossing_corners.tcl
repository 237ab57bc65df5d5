# ==============================================================================
# crossing_corners.tcl   Crossing corners of the specification's ranges
# ==============================================================================

# Slow devices cold at both supplies, fast devices hot at the low supply,
# and the passives against the transistors. ff_passive_wcs takes the supply
# and temperature of ff_fast, and ss_passive_bcs those of ss_slow.
namespace eval crossing_corners {
    variable corners {
        ss_cold_3v0    {process ss res wcs cap wcs hbt wcs vdd 3.0 temp -40}
        ss_cold_3v6    {process ss res wcs cap wcs hbt wcs vdd 3.6 temp -40}
        sf_cold_3v0    {process sf res wcs cap wcs hbt wcs vdd 3.0 temp -40}
        sf_cold_3v6    {process sf res wcs cap wcs hbt wcs vdd 3.6 temp -40}
        ff_hot_3v0     {process ff res bcs cap bcs hbt bcs vdd 3.0 temp  85}
        ff_passive_wcs {process ff res wcs cap wcs hbt wcs vdd 3.6 temp -40}
        ss_passive_bcs {process ss res bcs cap bcs hbt bcs vdd 3.0 temp  85}
    }
}
