set us [list a b]
puts "$us and ${us} in [llength $us] items, [dict get $units us] per step"
