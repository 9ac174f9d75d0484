# Tufrad hardening rules: a KLayout DRC deck run beside the kit's own deck.
#
#   klayout -b -r tech/tufrad_hardening.drc -rd input=X.gds -rd report=X.lyrdb \
#           -rd sens_space=2.0 -rd pairs="N1:N2,N1:N3" -rd ring_width=0.30 -rd tap_distance=10.0
#
# All values come from tech/template.toml ([hardening], [taps]) through tufrad.checks;
# the deck has no defaults of its own, so a rule lives in one place.
#
# SENS.a  Drains of two nodes that must not upset together stay >= sens_space apart.
#         A node's drains are the source/drain diffusion (Activ not GatPoly) that carry
#         a text with the node's name on layer TufradSens (240/25), written by the
#         generator on every drain of a sensitive node.  The distance is measured on
#         the drawn diffusion, not on the text.  Why a distance at all: a particle track
#         in bulk 130 nm CMOS deposits charge that diffuses and is collected by several
#         junctions at once (charge sharing); collection falls off with distance between
#         the junctions, so two nodes whose simultaneous upset the circuit cannot tolerate
#         are kept apart.  See docs/hardening.md for the value chosen and its sources.
# SENS.b  Every name given in `pairs` must label at least one drain (a pair that cannot be
#         found is an error, not a pass).
# RING.a  Tap diffusion (ntap: Activ in NWell without pSD; ptap: Activ with pSD outside
#         NWell) is drawn as rings at least ring_width wide ...
# RING.b  ... and each ring is closed (a polygon with a hole).
# TAP.a   Every nmos Activ lies within tap_distance of a ptap, every pmos Activ within
#         tap_distance of an ntap (the project's latch-up margin, half the kit's LU.a/LU.b).

def need(name)
  v = eval("$#{name}")
  raise "tufrad_hardening.drc: parameter #{name} missing (pass -rd #{name}=...)" if v.nil? || v.to_s.empty?
  v
end

source(need("input"))
report("Tufrad hardening rules", need("report"))
deep

sens_space   = need("sens_space").to_f
ring_width   = need("ring_width").to_f
tap_distance = need("tap_distance").to_f
pairs = $pairs.to_s.split(",").map { |p| p.split(":") }.select { |p| p.size == 2 }

activ   = input(1, 0)
gatpoly = input(5, 0)
nwell   = input(31, 0)
psd     = input(14, 0)
sens    = labels(240, 25)

sd   = activ - gatpoly
gate = activ & gatpoly
ntap = (activ & nwell) - psd - gatpoly
ptap = (activ & psd) - nwell - gatpoly
ngate = (gate - nwell)
pgate = (gate & nwell)
nfet = activ.interacting(ngate) - nwell
pfet = activ.interacting(pgate) & nwell

# --- SENS.a / SENS.b
pairs.each do |a, b|
  da = sd.interacting(sens.texts(a))
  db = sd.interacting(sens.texts(b))
  if da.is_empty?
    activ.extents.output("SENS.b", "SENS.b: no drain labelled #{a} (pair #{a}:#{b})")
    next
  end
  if db.is_empty?
    activ.extents.output("SENS.b", "SENS.b: no drain labelled #{b} (pair #{a}:#{b})")
    next
  end
  da.separation(db, sens_space.um, euclidian).output("SENS.a #{a}:#{b}",
    "SENS.a: drains of #{a} and #{b} closer than #{sens_space} um")
  # A drain shared by both nodes is distance zero: separation() does not see it.
  (da & db).output("SENS.a #{a}:#{b}", "SENS.a: #{a} and #{b} share a drain")
end

# --- RING.a / RING.b
taps = ntap + ptap
taps.width(ring_width.um, euclidian).output("RING.a", "RING.a: tap ring narrower than #{ring_width} um")
taps.without_holes.output("RING.b", "RING.b: tap ring not closed")

# --- TAP.a
nfet.not_interacting(ptap.sized(tap_distance.um)).output("TAP.a",
  "TAP.a: nmos Activ farther than #{tap_distance} um from a ptap")
pfet.not_interacting(ntap.sized(tap_distance.um)).output("TAP.a",
  "TAP.a: pmos Activ farther than #{tap_distance} um from an ntap")
