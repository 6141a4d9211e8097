# Model against ngspice delays for the agreement check, at a tolerance of 0.15.
# Every delay not listed is 1.000 ns in both; each case sets the model's delay of
# the edges it names, and lists the misses the check must report, furthest first.
cases:
  - {name: rise just inside above, model: {typ: {rise: 1.149}}, misses: []}
  - {name: rise just past above, model: {typ: {rise: 1.151}}, misses: [typ rise]}
  - {name: rise just inside below, model: {cold: {rise: 0.851}}, misses: []}
  - {name: rise just past below, model: {cold: {rise: 0.849}}, misses: [cold rise]}
  - {name: fall just inside above, model: {cold: {fall: 1.149}}, misses: []}
  - {name: fall just past above, model: {cold: {fall: 1.151}}, misses: [cold fall]}
  - {name: fall just inside below, model: {typ: {fall: 0.851}}, misses: []}
  - {name: fall just past below, model: {typ: {fall: 0.849}}, misses: [typ fall]}
  - {name: fall further than rise, model: {typ: {rise: 1.2, fall: 0.7}}, misses: [typ fall, typ rise]}
  - {name: rise further than fall, model: {typ: {rise: 1.3, fall: 0.8}}, misses: [typ rise, typ fall]}
  - {name: cold further than typ, model: {typ: {rise: 1.2}, cold: {fall: 1.25}}, misses: [cold fall, typ rise]}
  - {name: typ further than cold, model: {typ: {rise: 1.25}, cold: {fall: 1.2}}, misses: [typ rise, cold fall]}
