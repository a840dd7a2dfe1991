# no_recipes.toml: a kit and no recipe

kit = "sky130A"
