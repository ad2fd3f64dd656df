# Sizing specification with a broken table header
[supply
nominal = 1.2
