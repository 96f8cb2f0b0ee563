* Mhot's temperature offset $thot on each of its fingers (list $mhot)
foreach finger $mhot
  alter $finger = $thot
end
