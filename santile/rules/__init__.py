"""The project's own measurements of kit rules on built layouts."""
