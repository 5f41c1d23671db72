"""Layout: the template, stacks, wiring, routing and the views drawn from the GDS."""
