Maiden-bias comparator offset, sense input bisected against vref
.include comparator_offset_parts.spice
.end
