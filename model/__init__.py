# Munas channel model
