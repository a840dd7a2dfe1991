name = "broken
[[instance]
