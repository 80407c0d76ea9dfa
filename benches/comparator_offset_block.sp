Maiden-bias comparator offset on the drawn comparator, biased by the schematic core
.include ../cells/mb_core.spice
.include ../cells/mb_startup.spice
.include comparator_offset_parts.spice
.end
